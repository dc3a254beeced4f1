* diode comparator in the receiver at 261 mV
.param vemf=0.261
.include $ROOT/designs/diode_comparator/benches/receiver_body.sp
.end
