* Trim to the cutoff code nearest 10 MHz
* Needs code sources vc0 to vc4, the differential source vd with ac 1, and outputs outp and outn.
.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* Measure the edge at mid code, predict the code, then try it and its neighbours.
set fp_mid = 0
set code = 16
set fp_best = 0
setplot const
let err_best = 1e9
set plan = 16
set pass = 0
set low = 16
set high = 16

* Pass 0 is the mid code, pass 1 the prediction and its neighbours, and up to four
* more passes step outward while the best code sits at the edge of those tried.
repeat 6
  foreach code_try $plan
    let code_value = $code_try
    let level0 = $vsup*(code_value - 2*floor(code_value/2))
    let level1 = $vsup*(floor(code_value/2) - 2*floor(code_value/4))
    let level2 = $vsup*(floor(code_value/4) - 2*floor(code_value/8))
    let level3 = $vsup*(floor(code_value/8) - 2*floor(code_value/16))
    let level4 = $vsup*floor(code_value/16)
    alter vc0 dc = $&level0
    alter vc1 dc = $&level1
    alter vc2 dc = $&level2
    alter vc3 dc = $&level3
    alter vc4 dc = $&level4
    ac dec 100 100k 100Meg
    let gain = db(v(outp)-v(outn))
    let gain_rel = gain - gain[0]
    meas ac f3db when gain_rel=-3 fall=1
    let search_top = 4*f3db
    meas ac fzero min_at gain_rel from=$&f3db to=$&search_top
    meas ac fedge when gain_rel=-0.25 fall=last from=100k to=$&fzero
    let fedge_mhz = fedge/1e6
    let err = abs(fedge_mhz - 10)
    echo "trim: code $code_try, edge $&fedge_mhz MHz"
    if $pass = 0
      set fp_mid = "$&fedge_mhz"
    end
    if err < const.err_best
      let const.err_best = err
      set code = $code_try
      set fp_best = "$&fedge_mhz"
      set best_level0 = "$&level0"
      set best_level1 = "$&level1"
      set best_level2 = "$&level2"
      set best_level3 = "$&level3"
      set best_level4 = "$&level4"
    end
  end
  set plan = ( )
  if $pass = 0
    let predicted = floor((12 + 16)*10/$fp_mid - 12 + 0.5)
    if predicted < 1
      let predicted = 1
    end
    if predicted > 30
      let predicted = 30
    end
    let below = predicted - 1
    let above = predicted + 1
    set plan = ( "$&below" "$&predicted" "$&above" )
    set low = "$&below"
    set high = "$&above"
  else
    if $code = $low
      if $low > 0
        let below = $low - 1
        set plan = ( "$&below" )
        set low = "$&below"
      end
    end
    if $code = $high
      if $high < 31
        let above = $high + 1
        set plan = ( "$&above" )
        set high = "$&above"
      end
    end
  end
  set pass = 1
end

* Leave the bench at the chosen code.
alter vc0 dc = $best_level0
alter vc1 dc = $best_level1
alter vc2 dc = $best_level2
alter vc3 dc = $best_level3
alter vc4 dc = $best_level4
echo "trim: chose code $code, edge $fp_best MHz"
.endc
