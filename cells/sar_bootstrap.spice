* sar_bootstrap: bootstrapped NMOS top-plate switch, one side
.subckt sar_bootstrap VDD VSS SAMPLE VIN VTOP

* sample inverter
XMPI SAMPLE_N SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNI SAMPLE_N SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* boot capacitor, charged to VDD while SAMPLE is low
* 16 x 16 um (about 0.57 pF) against about 40 fF on GATE gives V_GS of 0.91 to 0.94 VDD.
* The metal3 bottom plate (c1) goes to BOTTOM, which is always driven.
XCB BOOT BOTTOM sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1
XMPC VDD GATE BOOT BOOT sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNB BOTTOM RELEASE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* release of the bottom plate
* XMNB lets go of BOTTOM about 1 ns after SAMPLE rises, once GATE is up. Released together
* with the gate drive, BOTTOM floats while GATE draws its charge from BOOT, and at ff_hot
* it dipped to -0.66 V. When SAMPLE falls, the NAND grounds BOTTOM in the same gate delay
* as the gate pull-down starts. Grounded two stages later, BOTTOM and BOOT were still high
* when GATE reached VSS, and BOOT to GATE peaked at 2.09 V at ff_hot.
* The 4/4 um load on DELAY holds the dip that SAMPLE_N's falling edge couples onto it to 40 mV.
XMPD DELAY SAMPLE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMND DELAY SAMPLE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCD VSS DELAY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPR RELEASE DELAY VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPRS RELEASE SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNR RELEASE DELAY STACK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNRS STACK SAMPLE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* gate drive in track
* XMPG is kept at 2 um so that GATE rises in about 0.5 ns, a current that XMNB can hold.
XMPG GATE HOLD BOOT BOOT sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNX HOLD SAMPLE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMNXG HOLD GATE BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMPX HOLD SAMPLE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNIN BOTTOM GATE VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* gate pull-down in hold
* The cascode with its gate at VDD keeps VIN + VDD off the lower device. GATE falls in well
* under 1 ns, so the sampling instant hardly moves with VIN. The cascode is a wide lvt device
* and the lower one narrow, so that PULL does not reach VSS before GATE has come down. With
* two 4 um nfet_01v8 the cascode's drain-source reached 2.12 V at ss_cold with VIN at 1.2 V.
XMNG GATE VDD PULL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMNGD PULL SAMPLE_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* switch
* 20 um in two fingers, drain shared on VTOP: R_on 41 to 53 ohm at ss_cold, 10 to 13 fF on
* VTOP. Minimum length leaks least at ff_hot because of the kit's reverse short-channel effect.
XMSW VTOP GATE VIN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=21.16 pd=10.58
.ends
