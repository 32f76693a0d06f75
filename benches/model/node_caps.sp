Ladder and load capacitors at the corner, each on its own probe

.include $SIGNOFF_HEADER

* capacitors as written in the filter and the testbench harness
$CAPACITORS

.control
set num_threads=1
ac lin 1 1Meg 1Meg
$PROBES
echo "node_caps_done"
.endc
.end
