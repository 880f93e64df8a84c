* tesmo_fabric with one tile awake and the others asleep
* written by python3 -m tesmo.layout.fabric --bench benches/fabric_tiles.sp; do not edit

.param tr={96.6p/0.6}
.csparam vdd={vdd}
vdd VDDF 0 {vdd}
vsleep SLEEPING 0 {vdd}
va PULSE 0 PWL(0 0 1n 0 {1n+tr} {vdd} 4n {vdd} {4n+tr} 0)

* awake tile r0t0: SLEEP = 0; every other tile: SLEEP = VDD; other inputs at 0
xdut
+ 0 0 0 0 PULSE r0t0_X0 0 r0t0_X1 0 0
+ r0t0_Q r0t0_QN 0 r0t0_X2 0 r0t0_X3 0 0 0 0
+ SLEEPING SLEEPING SLEEPING SLEEPING PULSE r0t1_X0 0 r0t1_X1 0 0
+ r0t1_Q r0t1_QN 0 r0t1_X2 0 r0t1_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r0t2_X0 0 r0t2_X1 0 0
+ r0t2_Q r0t2_QN 0 r0t2_X2 0 r0t2_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r0t3_X0 0 r0t3_X1 0 0
+ r0t3_Q r0t3_QN 0 r0t3_X2 0 r0t3_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r1t0_X0 0 r1t0_X1 0 0
+ r1t0_Q r1t0_QN 0 r1t0_X2 0 r1t0_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r1t1_X0 0 r1t1_X1 0 0
+ r1t1_Q r1t1_QN 0 r1t1_X2 0 r1t1_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r1t2_X0 0 r1t2_X1 0 0
+ r1t2_Q r1t2_QN 0 r1t2_X2 0 r1t2_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r1t3_X0 0 r1t3_X1 0 0
+ r1t3_Q r1t3_QN 0 r1t3_X2 0 r1t3_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r2t0_X0 0 r2t0_X1 0 0
+ r2t0_Q r2t0_QN 0 r2t0_X2 0 r2t0_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r2t1_X0 0 r2t1_X1 0 0
+ r2t1_Q r2t1_QN 0 r2t1_X2 0 r2t1_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r2t2_X0 0 r2t2_X1 0 0
+ r2t2_Q r2t2_QN 0 r2t2_X2 0 r2t2_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r2t3_X0 0 r2t3_X1 0 0
+ r2t3_Q r2t3_QN 0 r2t3_X2 0 r2t3_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r3t0_X0 0 r3t0_X1 0 0
+ r3t0_Q r3t0_QN 0 r3t0_X2 0 r3t0_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r3t1_X0 0 r3t1_X1 0 0
+ r3t1_Q r3t1_QN 0 r3t1_X2 0 r3t1_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r3t2_X0 0 r3t2_X1 0 0
+ r3t2_Q r3t2_QN 0 r3t2_X2 0 r3t2_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ SLEEPING SLEEPING SLEEPING SLEEPING 0 r3t3_X0 0 r3t3_X1 0 0
+ r3t3_Q r3t3_QN 0 r3t3_X2 0 r3t3_X3 SLEEPING SLEEPING SLEEPING SLEEPING
+ VDDF 0
+ tesmo_fabric

.control
tran 5p 7n
meas tran x_high find v(r0t0_X0) at=3.5n
meas tran x_low find v(r0t0_X0) at=6.5n
let x_high_share = x_high / vdd
let x_low_share = x_low / vdd
print x_high_share x_low_share
.endc
.end
