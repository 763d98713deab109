* bootstrap_hold bench: on-resistance in track and droop in hold of one sampling switch

.param iinj=0.5m rin=100
.param lsb=2.34375m
.csparam current={iinj}
.csparam lsb_v={lsb}

* supplies
VDD VDD 0 {vdd}
VLOGIC VLOGIC 0 {vdd}
VREFS VREFS 0 {vref}

* SAMPLE low for 300 ns to charge the boot capacitor, then 375 ns of tracking, and after the
* hold a second, short track at 1.2 V for the stress of both edges at the top of the input range
VSMP SAMPLE_IN 0 PWL(0 0 300n 0 301n {vdd} 675n {vdd} 676n 0
+ 2300n 0 2301n {vdd} 2400n {vdd} 2401n 0)
XBSMP SAMPLE_IN 0 0 VLOGIC VLOGIC SAMPLE sky130_fd_sc_hd__buf_4

* Input steps 1.2, 0.9, 0.6, 0.3 and 0 V at the switch's pin. The source sits iinj*rin below
* each level, so the injected current brings the pin back onto it.
VINS VIN_SRC 0 PWL(0 {1.2 - iinj*rin}
+ 360n {1.2 - iinj*rin} 361n {0.9 - iinj*rin}
+ 420n {0.9 - iinj*rin} 421n {0.6 - iinj*rin}
+ 480n {0.6 - iinj*rin} 481n {0.3 - iinj*rin}
+ 540n {0.3 - iinj*rin} 541n {-iinj*rin}
+ 640n {-iinj*rin} 641n 0 2260n 0 2261n 1.2)
RIN VIN_SRC VIN {rin}

* Current into VTOP while tracking, so VTOP sits above VIN and the switch's source stays
* on the VIN side. It stops 35 ns before SAMPLE falls, so VIN = 0 V is what gets sampled.
IINJ 0 VTOP PWL(0 0 300n 0 301n {iinj} 640n {iinj} 641n 0)

* switch under test and its array, bottom plate lifted to VREF 25 ns into the hold
XDUT VDD 0 SAMPLE VIN VTOP sar_bootstrap
XLOAD VTOP PLATE sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 m=1024
VPLT PLATE_IN 0 PWL(0 0 700n 0 701n {vref})
XBPLT PLATE_IN 0 0 VREFS VREFS PLATE sky130_fd_sc_hd__buf_16

.save v(VTOP) v(VIN) v(PLATE) v(SAMPLE) v(VDD)
.save v(xdut.sample_n) v(xdut.delay) v(xdut.release) v(xdut.stack) v(xdut.boot) v(xdut.bottom)
.save v(xdut.gate) v(xdut.hold) v(xdut.pull)

.control
set num_threads=1

tran 0.1n 2500n 0 0.5n

foreach name top12 pin12 top09 pin09 top06 pin06 top03 pin03 top00 pin00 plate_level held after
  let $name = 1e9
end

* on-resistance at the end of each input step
meas tran top12 find v(VTOP) at=355n
meas tran pin12 find v(VIN) at=355n
meas tran top09 find v(VTOP) at=415n
meas tran pin09 find v(VIN) at=415n
meas tran top06 find v(VTOP) at=475n
meas tran pin06 find v(VIN) at=475n
meas tran top03 find v(VTOP) at=535n
meas tran pin03 find v(VIN) at=535n
meas tran top00 find v(VTOP) at=635n
meas tran pin00 find v(VIN) at=635n

* hold from 50 ns after the plate step, for 1.5 us
meas tran plate_level find v(PLATE) at=750n
meas tran held find v(VTOP) at=750n
meas tran after find v(VTOP) at=2250n

let failed = 0
foreach name top12 pin12 top09 pin09 top06 pin06 top03 pin03 top00 pin00 plate_level held after
  if abs($name) > 1e8
    echo "bootstrap_hold: measure $name failed"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let ron = vector(5)
let ron[0] = (top00 - pin00)/current
let ron[1] = (top03 - pin03)/current
let ron[2] = (top06 - pin06)/current
let ron[3] = (top09 - pin09)/current
let ron[4] = (top12 - pin12)/current
let ron_ohm = vecmax(ron)
let droop_lsb = abs(after - held)/lsb_v
let held_v = held
let plate_v = plate_level
echo "ron_ohm = $&ron_ohm"
echo "droop_lsb = $&droop_lsb"
echo "held_v = $&held_v"
echo "plate_v = $&plate_v"

* Stress: the largest voltage between gate, drain and source of any device, or across the boot
* capacitor. The bulk is left out of max_device_v and printed apart as max_bulk_v. Under the
* NMOS it is VSS, so the switch's gate sits VIN + VDD above it through tracking, while the
* inverted channel keeps the oxide at about VDD, and the cascode's drain junction is reverse
* biased by as much.
* A node missing from the netlist leaves its preset scalar and fails the run below.
foreach name n_vdd n_sample n_vin n_vtop n_sample_n n_delay n_release n_stack n_boot n_bottom n_gate n_hold n_pull
  let $name = 0
end
let n_vdd = v(VDD)
let n_sample = v(SAMPLE)
let n_vin = v(VIN)
let n_vtop = v(VTOP)
let n_sample_n = v(xdut.sample_n)
let n_delay = v(xdut.delay)
let n_release = v(xdut.release)
let n_stack = v(xdut.stack)
let n_boot = v(xdut.boot)
let n_bottom = v(xdut.bottom)
let n_gate = v(xdut.gate)
let n_hold = v(xdut.hold)
let n_pull = v(xdut.pull)
foreach name n_vdd n_sample n_vin n_vtop n_sample_n n_delay n_release n_stack n_boot n_bottom n_gate n_hold n_pull
  if length($name) < 2
    echo "bootstrap_hold: no waveform for $name"
    quit 1
  end
end

* every pair that some device has, once
let max_device_v = 0
set worst_pair = none
foreach pair n_sample_n-n_sample n_sample_n-n_vdd n_sample-n_vdd n_sample_n-0 n_sample-0
+ n_boot-n_bottom n_vdd-n_gate n_vdd-n_boot n_gate-n_boot n_bottom-n_release n_bottom-0
+ n_release-0 n_delay-n_sample_n n_delay-n_vdd n_delay-0 n_release-n_delay n_release-n_vdd
+ n_release-n_sample n_release-n_stack n_delay-n_stack n_stack-n_sample n_stack-0
+ n_gate-n_hold n_hold-n_boot n_hold-n_sample n_hold-n_bottom n_sample-n_bottom
+ n_gate-n_bottom n_hold-n_vdd n_bottom-n_vin n_gate-n_vin n_gate-n_pull n_vdd-n_pull
+ n_pull-n_sample_n n_pull-0 n_vtop-n_gate n_vtop-n_vin
  let across = vecmax(abs($pair))
  if across > max_device_v
    let max_device_v = across
    set worst_pair = $pair
  end
end

* bulk: VSS under every NMOS, VDD under the PMOS but XMPC and XMPG, which sit on BOOT
let max_bulk_v = 0
foreach pair n_sample_n-0 n_sample-0 n_delay-0 n_release-0 n_stack-0 n_bottom-0 n_gate-0
+ n_hold-0 n_vin-0 n_vtop-0 n_pull-0 n_vdd-0 n_vdd-n_sample_n n_vdd-n_sample n_vdd-n_delay
+ n_vdd-n_release n_vdd-n_hold n_boot-n_vdd n_boot-n_gate n_boot-n_hold
  let across = vecmax(abs($pair))
  if across > max_bulk_v
    let max_bulk_v = across
  end
end
echo "max_device_v = $&max_device_v"
echo "max_bulk_v = $&max_bulk_v"
echo "bootstrap_hold: largest across $worst_pair"
let k = 0
foreach name ron_0v0_ohm ron_0v3_ohm ron_0v6_ohm ron_0v9_ohm ron_1v2_ohm
  let value = ron[k]
  echo "$name = $&value"
  let k = k + 1
end
.endc
.end
