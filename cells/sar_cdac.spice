* sar_cdac: one 1024-unit array with its bottom-plate drivers
.subckt sar_cdac VREF VSS TOP CTRL10 CTRL9 CTRL8 CTRL7 CTRL6 CTRL5 CTRL4 CTRL3 CTRL2 CTRL1 CTRL0

* Each weight is one kit capacitor with mult and m both set to its unit count, so the kit
* scales its mismatch as one device of that area. Terminal c0 is the capm top plate and goes
* to TOP: the kit's Magic extraction rule for cap_mim_m3_1 takes the capm layer as the first
* terminal and the metal3 under it as the second, and metal3 carries the larger parasitic.

* The drivers run from VREF while CTRL swings to VDD, so a high CTRL holds every PMOS at
* +0.42 V or more. The PMOS are low-Vt because at ss and -40 C a standard pfet_01v8 has only
* about 24 uA/um left at 1.2 V of gate drive, half of the lvt device at L = 0.35.

* Each PMOS is sized for its plate's drawn load rather than its unit count. A driver sees its
* weight in series with the rest of TOP (423 units load it like 251, 28 like 27) and the plate's
* own parasitic. The tracks that reach the units near the centre make that parasitic large for
* the middle weights. Weight 28 carries 240 fF of it beside about 400 fF through TOP, while the
* MSB carries 0.8 pF beside 3.9 pF. At ss_cold every other step comes within half its comparison's
* tolerance 14.3 ns or less after its CTRL edge (within 0.23 mV for weights 3 and 2, whose
* tolerance is zero), so the MSB at 15.5 ns remains the slowest step. The time beside each
* weight is that figure on the drawn, extracted array with the comparator held in reset. The
* widths must be redone when the plate tracks are redrawn.

* The NMOS are about 0.0055 um a unit (0.42 um least). A plate falls only at the cycle-0 reset,
* which leaves it a whole clock.

* weight 423, 15.5 ns
XMP10 PLATE10 CTRL10 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 as=0.899 ad=0.899 ps=6.78 pd=6.78 m=3
XMN10 PLATE10 CTRL10 VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 as=0.667 ad=0.667 ps=5.18 pd=5.18
XC10 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=423 m=423

* weight 256, 14.1 ns
XMP9 PLATE9 CTRL9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 as=0.754 ad=0.754 ps=5.78 pd=5.78 m=3
XMN9 PLATE9 CTRL9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38
XC9 TOP PLATE9 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=256 m=256

* weight 148, 14.3 ns
XMP8 PLATE8 CTRL8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=2.55 l=0.35 as=0.7395 ad=0.7395 ps=5.68 pd=5.68 m=2
XMN8 PLATE8 CTRL8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18
XC8 TOP PLATE8 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=148 m=148

* weight 84, 14.0 ns
XMP7 PLATE7 CTRL7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3.15 l=0.35 as=0.9135 ad=0.9135 ps=6.88 pd=6.88
XMN7 PLATE7 CTRL7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.46 l=0.15 as=0.1334 ad=0.1334 ps=1.5 pd=1.5
XC7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=84 m=84

* weight 48, 14.2 ns
XMP6 PLATE6 CTRL6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.95 l=0.35 as=0.5655 ad=0.5655 ps=4.48 pd=4.48
XMN6 PLATE6 CTRL6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC6 TOP PLATE6 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=48 m=48

* weight 28, 14.1 ns
XMP5 PLATE5 CTRL5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=1.3 l=0.35 as=0.377 ad=0.377 ps=3.18 pd=3.18
XMN5 PLATE5 CTRL5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC5 TOP PLATE5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=28 m=28

* weight 16, 14.2 ns
XMP4 PLATE4 CTRL4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.82 l=0.35 as=0.2378 ad=0.2378 ps=2.22 pd=2.22
XMN4 PLATE4 CTRL4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC4 TOP PLATE4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=16 m=16

* weight 9, 13.8 ns
XMP3 PLATE3 CTRL3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.54 l=0.35 as=0.1566 ad=0.1566 ps=1.66 pd=1.66
XMN3 PLATE3 CTRL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC3 TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=9 m=9

* weights 5 to 2, minimum devices, 10.7 ns and faster
XMP2 PLATE2 CTRL2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN2 PLATE2 CTRL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC2 TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=5 m=5

XMP1 PLATE1 CTRL1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN1 PLATE1 CTRL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC1 TOP PLATE1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=3 m=3

XMP0 PLATE0 CTRL0 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN0 PLATE0 CTRL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XC0 TOP PLATE0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=2 m=2

* unit weight and dummy, never switched
XCUNIT TOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1
XCDUMMY TOP VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1

* edge dummies around the array, both plates on VSS
XCRING VSS VSS sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=132 m=132
.ends
