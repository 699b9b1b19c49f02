* deck that builds the loop from the blocks themselves
xcore vdd 0 vref_core pgc vb ref_core
XFOL vdd 0 vref_core vref fb pb pc follower
.end
