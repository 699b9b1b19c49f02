.param wires=0
cw_pb xdut.pb 0 {wires*21.6f}
cw_vref_core xdut.vref_core 0 {wires*12f}
