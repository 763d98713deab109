* sar_cdac as a flat extraction would give it, with few units: separate unit MIMs on each plate,
* fingered drivers, edge dummies with both plates on VSS and plain coupling capacitors
.subckt sar_cdac VREF VSS TOP CTRL10 CTRL9 CTRL8 CTRL7 CTRL6 CTRL5 CTRL4 CTRL3 CTRL2 CTRL1 CTRL0
X0 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X1 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X2 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X3 TOP PLATE9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X4 TOP PLATE9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X5 TOP PLATE8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X6 TOP PLATE8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X7 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X8 TOP PLATE6 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X9 TOP PLATE4 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X10 TOP PLATE2 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X11 TOP PLATE0 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X12 VSS TOP sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X13 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X14 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X15 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X16 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X17 TOP PLATE10 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X18 TOP PLATE9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X19 TOP PLATE9 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X20 TOP PLATE8 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X21 TOP PLATE7 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X22 TOP PLATE6 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X23 TOP PLATE5 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X24 TOP PLATE3 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X25 TOP PLATE1 sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X26 TOP VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X27 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X28 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=2.5 w=2.5
X29 PLATE10 CTRL10 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X30 VSS CTRL10 PLATE10 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X31 PLATE10 CTRL10 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X32 VSS CTRL10 PLATE10 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X33 PLATE9 CTRL9 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X34 VSS CTRL9 PLATE9 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X35 PLATE8 CTRL8 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X36 VSS CTRL8 PLATE8 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X37 PLATE7 CTRL7 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X38 VSS CTRL7 PLATE7 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X39 PLATE6 CTRL6 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X40 VSS CTRL6 PLATE6 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X41 PLATE5 CTRL5 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X42 VSS CTRL5 PLATE5 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X43 PLATE4 CTRL4 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X44 VSS CTRL4 PLATE4 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X45 PLATE3 CTRL3 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X46 VSS CTRL3 PLATE3 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X47 PLATE2 CTRL2 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X48 VSS CTRL2 PLATE2 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X49 PLATE1 CTRL1 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X50 VSS CTRL1 PLATE1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X51 PLATE0 CTRL0 VREF VREF sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.35
X52 VSS CTRL0 PLATE0 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 TOP PLATE10 4.5e-15
Cw1 PLATE9 TOP 3.0e-15
Cw2 TOP VSS 2.125e-13
Cw3 VREF TOP 1.2e-16
Cw4 TOP CTRL3 9.0e-17
Cw5 CTRL9 TOP 1.1e-16
Cw6 CTRL3 TOP 4.0e-17
Cw7 TOP a_1020_n88# 2.0e-18
Cw8 PLATE10 VSS 8.1e-15
Cw9 CTRL3 PLATE3 2.2e-17
Cw10 CTRL10 VSS 1.5e-16 $ **FLOATING
.ends sar_cdac
