* Ideal networks for the tone correlation

* halve the differential input
.subckt deck_tone_divider sp sn outp outn
ed a 0 sp sn 0.5
ep outp 0 a 0 0.5
en outn 0 a 0 -0.5
.ends deck_tone_divider

* halve, then one real pole at 10 MHz
.subckt deck_tone_lowpass sp sn outp outn
ed a 0 sp sn 0.5
r1 a b 1k
c1 b 0 15.91549p
ep outp 0 b 0 0.5
en outn 0 b 0 -0.5
.ends deck_tone_lowpass
