cicada-sar converter_supply: the converter bench with VDD reaching the core through a bond wire and the grid
* trtol as in the converter deck
.options xtrtol=7
.include harness.sp

* Supply path: a bond wire of about 1 nH and 0.1 ohm, and about 1 ohm of on-chip grid from
* the pad to the core. Nothing decouples the core beyond its own device and wiring capacitance,
* so every edge of the core's buffers and comparator draws through the whole path.
LSUPPLY vdd vdd_pad 1n
RSUPPLY vdd_pad vdd_core 1.1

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

* the core's supply at its pin, the droop and the ringing the path leaves
.meas tran vdd_core_min min v(vdd_core) from=2.03u to=16.4u
.meas tran vdd_core_max max v(vdd_core) from=2.03u to=16.4u
.end
