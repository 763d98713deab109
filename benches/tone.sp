cicada-sar slow tone: 16 conversions of one period at -1 dBFS
* trtol as in the converter deck
.options xtrtol=7
.include harness.sp

* the core straight on the supply
VCORE vdd vdd_core 0

* One period of 31.25 kHz over frames 1 to 16. Frame n samples until 2.75 + 2n us and its
* code is registered at 4.25 + 2n us, so frames 1 to 16 run whole from 4.25 to 36.25 us.
.param tramp=1u trst=2.03u self_timed=0
.param ftone=31.25k amplitude=1.0695

VINPSRC vinp_src 0 sin({vcm} {amplitude/2} {ftone} 0 0 30)
VINNSRC vinn_src 0 sin({vcm} {-amplitude/2} {ftone} 0 0 30)

* reltol loosened to 1e-3 for this deck alone: on the drawn core at tt it gave the same sixteen
* codes, the same worst error (0.3422 LSB) and 17.270 against 17.271 uW (doc/failures.md).
.options reltol=1e-3
.tran 1n 36.4u

* supply and reference power over whole conversions, taken at the pins
.meas tran p_vdd avg par('-v(vdd)*i(VDD)') from=4.25u to=36.25u
.meas tran p_vref avg par('-v(vref)*i(VREFSRC)') from=4.25u to=36.25u
.meas tran power_uw param='(p_vdd+p_vref)*1e6'
.end
