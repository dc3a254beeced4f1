* diode comparator in the receiver at 127 mV
.param vemf=0.127
.include $ROOT/designs/diode_comparator/benches/receiver_body.sp
.end
