* The array between other subcircuits, flattened without comments and with a routing load on TOP
.subckt sar_latch VDD VSS S_N R_N Q QB
XNAND1 Q S_N QB VDD VSS nand2
XNAND2 QB R_N Q VDD VSS nand2
.ends sar_latch

.SUBCKT SAR_CDAC vref vss top CTRL10 ctrl9 ctrl8 ctrl7 ctrl6 ctrl5 ctrl4 ctrl3 ctrl2 ctrl1 ctrl0
xmp10 p10 ctrl10 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.1 l=0.35 m=3
xmn10 p10 ctrl10 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15
xc10 top p10 sky130_fd_pr__cap_mim_m3_1
+ m=423 l=2.5
+ w=2.5 mult=423
XMP9 P9 CTRL9 VREF VREF sky130_fd_pr__pfet_01v8_lvt W=2.8 L=0.35 M=2
XMN9 P9 CTRL9 VSS VSS sky130_fd_pr__nfet_01v8 W=1.4 L=0.15
XC9 P9 TOP sky130_fd_pr__cap_mim_m3_1 MULT=256 M=256 L=2.5 W=2.5
XMP8 p8 ctrl8 vref vref sky130_fd_pr__pfet_01v8_lvt w=3.3 l=0.35
XMN8 p8 ctrl8 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15
XC8 top p8 sky130_fd_pr__cap_mim_m3_1 w = 2.5 l = 2.5 mult = 148 m = 148 $ spaces around the equals signs
XMP7 p7 ctrl7 vref vref sky130_fd_pr__pfet_01v8_lvt w=1.85 l=0.35
XMN7 p7 ctrl7 vss vss sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XC7 top p7 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=84 m=84
XMP6 p6 ctrl6 vref vref sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35
XMN6 p6 ctrl6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC6 top p6 sky130_fd_pr__cap_mim_m3_1 params: w=2.5 l=2.5 mult=48 m=48
XMP5 p5 ctrl5 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.62 l=0.35
XMN5 p5 ctrl5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC5 top p5 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=28 m=28
XMP4 p4 ctrl4 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMN4 p4 ctrl4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC4 top p4 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=16 m=16
XMP3 p3 ctrl3 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMN3 p3 ctrl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC3 top p3 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=9 m=9
XMP2 p2 ctrl2 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMN2 p2 ctrl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC2 top p2 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=5 m=5
XMP1 p1 ctrl1 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMN1 p1 ctrl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC1 top p1 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=3 m=3
XMP0 p0 ctrl0 vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XMN0 p0 ctrl0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC0 top p0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=2 m=2
CW0 p0 vss 5f
XCUNIT top vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
XCDUMMY vss top sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=1 m=1
CROUTE top vss 250f
CCOUPLE ctrl10 TOP 0.2f m=2
.ENDS SAR_CDAC

.subckt sar_cdac_spare VREF VSS TOP CTRL0
XC0 TOP P0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 mult=7 m=7
.ends
