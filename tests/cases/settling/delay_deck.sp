* etalonlib delay sg13g2_inv_2 A to Y nostate input fall slew 5.000000e-11
.lib cornerMOSlv.lib mos_tt
.include sg13g2_inv_2.sp
.option num_threads=1
.temp 25.0

* SUPPLIES AND SIDE INPUTS
vvdd vdd 0 1.2
vvss vss 0 0


* INPUT RAMP
vin in 0 pwl(0 1.2 2.000000e-11 1.2 1.033333e-10 0.0)

* ONE INSTANCE AND ONE CURRENT PROBE PER LOAD
vpin_0 in in_0 0
x0 o_0 in_0 vdd vss sg13g2_inv_2
vprobe_0 o_0 l_0 0
cload_0 l_0 0 1.000000e-15
vpin_1 in in_1 0
x1 o_1 in_1 vdd vss sg13g2_inv_2
vprobe_1 o_1 l_1 0
cload_1 l_1 0 1.000000e-13

* TIME STEP BY PHASE
* window from the fallback, one maximum step of 4.17 ps
.tran 1e-12 1.010333e-08 0 4.166667e-12

* MEASURES
.meas tran tin when v(in)=0.6 fall=1
.meas tran t0100_0 when v(o_0)=0.12 rise=1
.meas tran t0200_0 when v(o_0)=0.24 rise=1
.meas tran t0300_0 when v(o_0)=0.36 rise=1
.meas tran t0500_0 when v(o_0)=0.6 rise=1
.meas tran t0700_0 when v(o_0)=0.84 rise=1
.meas tran t0800_0 when v(o_0)=0.96 rise=1
.meas tran t0900_0 when v(o_0)=1.08 rise=1
.meas tran vend_0 find v(o_0) at=1.010233e-08
.meas tran t0100_1 when v(o_1)=0.12 rise=1
.meas tran t0200_1 when v(o_1)=0.24 rise=1
.meas tran t0300_1 when v(o_1)=0.36 rise=1
.meas tran t0500_1 when v(o_1)=0.6 rise=1
.meas tran t0700_1 when v(o_1)=0.84 rise=1
.meas tran t0800_1 when v(o_1)=0.96 rise=1
.meas tran t0900_1 when v(o_1)=1.08 rise=1
.meas tran vend_1 find v(o_1) at=1.010233e-08
.end
