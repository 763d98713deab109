cicada-sar converter: power-up, reset, a start-up conversion and six DC inputs
* ngspice sets trtol to 1 for the whole circuit when it holds XSPICE 'A' devices, here the
* bridges and d_cosim; xtrtol keeps its analog default of 7. The bridges' 100 ps edges are still
* breakpoints. On the drawn core the seven converter codes at all four corners and the tone's
* sixteen codes at tt came out the same as with trtol 1, the tone's power 17.34 against 17.27 uW,
* and the converter at tt took 519 against 725 s of CPU (doc/failures.md).
.options xtrtol=7
.include harness.sp

* the core straight on the supply
VCORE vdd vdd_core 0

* Frame n samples from 2.375 + 2n us to 2.75 + 2n us, and its code is registered at
* 4.25 + 2n us. Each input is applied at 3 us + 2n us, during the previous conversion.
.param tramp=1u trst=2.03u self_timed=0
.param vd0=0.48 vd1=1.14 vd2=-1.14 vd3=0.684 vd4=-0.684 vd5=0.228 vd6=-0.228

VINPSRC vinp_src 0 pwl(0 {vcm+vd0/2} 3u {vcm+vd0/2} 3.02u {vcm+vd1/2} 5u {vcm+vd1/2} 5.02u {vcm+vd2/2}
+ 7u {vcm+vd2/2} 7.02u {vcm+vd3/2} 9u {vcm+vd3/2} 9.02u {vcm+vd4/2} 11u {vcm+vd4/2} 11.02u {vcm+vd5/2}
+ 13u {vcm+vd5/2} 13.02u {vcm+vd6/2})
VINNSRC vinn_src 0 pwl(0 {vcm-vd0/2} 3u {vcm-vd0/2} 3.02u {vcm-vd1/2} 5u {vcm-vd1/2} 5.02u {vcm-vd2/2}
+ 7u {vcm-vd2/2} 7.02u {vcm-vd3/2} 9u {vcm-vd3/2} 9.02u {vcm-vd4/2} 11u {vcm-vd4/2} 11.02u {vcm-vd5/2}
+ 13u {vcm-vd5/2} 13.02u {vcm-vd6/2})

* The main configuration's reltol of 1e-4 is loosened for this deck alone. At 1e-3 the seven codes,
* the rows' figures and the lowest top plate (within 0.05 mV) came out the same at all four corners
* on the drawn core, in about two thirds of the time (doc/failures.md).
.options reltol=1e-3
.tran 1n 16.4u

* held inputs at the end of each sampling phase
.meas tran vin_s0 find par('v(vinp)-v(vinn)') at=2.74u
.meas tran vin_s1 find par('v(vinp)-v(vinn)') at=4.74u
.meas tran vin_s2 find par('v(vinp)-v(vinn)') at=6.74u
.meas tran vin_s3 find par('v(vinp)-v(vinn)') at=8.74u
.meas tran vin_s4 find par('v(vinp)-v(vinn)') at=10.74u
.meas tran vin_s5 find par('v(vinp)-v(vinn)') at=12.74u
.meas tran vin_s6 find par('v(vinp)-v(vinn)') at=14.74u

* lowest top plate after reset
.meas tran vtop_min_p min v(xcore.topp) from=2.03u to=16.4u
.meas tran vtop_min_n min v(xcore.topn) from=2.03u to=16.4u
.meas tran vtop_min_v param='min(vtop_min_p, vtop_min_n)'
.end
