v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Inverters: lvt, 0.5 um channels, NMOS the stronger device, so the
trip point sits near 0.45 vdd, where the NMOS switch still conducts at
1.62 V and the PMOS latch inputs have overdrive. About 17.5 uA each at tt
and gm near 100 uS at ss, 1.62 V, -40 C, so auto-zero settles from either
rail to 0.5 mV in 6.25 ns. Small gates keep k near 0.8, and the trip-point
sigma near 8 mV per inverter is divided by k A of 12 or more at sense time.} 60 -820 0 0 0.25 0.25 {}
T {Feedback switch: two fingers of 0.42 um, so the dummy
is exactly one finger (half size). The half of the switch
charge that lands on the output only lowers the latch
input common mode, which the PMOS input pair tolerates.} 700 -780 0 0 0.25 0.25 {}
T {Left and right are mirror images.} 60 -660 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -620 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 60 -590 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} 60 -560 0 0 {name=p3 lab=az}
C {devices/ipin.sym} 60 -530 0 0 {name=p4 lab=az_n}
C {devices/iopin.sym} 60 -380 0 0 {name=p9 lab=inl}
C {devices/iopin.sym} 60 -350 0 0 {name=p10 lab=inr}
C {devices/opin.sym} 60 -500 0 0 {name=p5 lab=outl}
C {devices/opin.sym} 60 -470 0 0 {name=p6 lab=outr}
C {devices/iopin.sym} 60 -440 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 60 -410 0 0 {name=p8 lab=vss}
C {finger_cap.sym} 200 -300 0 0 {name=xcl}
C {devices/lab_pin.sym} 160 -300 0 0 {name=lxcla lab=bl}
C {devices/lab_pin.sym} 240 -300 0 1 {name=lxclb lab=inl}
C {devices/lab_pin.sym} 200 -260 0 0 {name=lxclv lab=vss}
C {finger_cap.sym} 1000 -300 0 0 {name=xcr}
C {devices/lab_pin.sym} 960 -300 0 0 {name=lxcra lab=blb}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=lxcrb lab=inr}
C {devices/lab_pin.sym} 1000 -260 0 0 {name=lxcrv lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MPL
W=0.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=lMPLt lab=vdd}
C {devices/lab_pin.sym} 380 -400 0 0 {name=lMPLg lab=inl}
C {devices/lab_pin.sym} 420 -370 0 1 {name=lMPLb lab=outl}
C {devices/lab_pin.sym} 420 -400 0 1 {name=lMPLw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MNL
W=1.0
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=lMNLt lab=outl}
C {devices/lab_pin.sym} 380 -200 0 0 {name=lMNLg lab=inl}
C {devices/lab_pin.sym} 420 -170 0 1 {name=lMNLb lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=lMNLw lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -300 0 0 {name=MSL
W=0.84
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -330 0 1 {name=lMSLt lab=outl}
C {devices/lab_pin.sym} 580 -300 0 0 {name=lMSLg lab=az}
C {devices/lab_pin.sym} 620 -270 0 1 {name=lMSLb lab=inl}
C {devices/lab_pin.sym} 620 -300 0 1 {name=lMSLw lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -480 0 0 {name=MDL
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -510 0 1 {name=lMDLt lab=inl}
C {devices/lab_pin.sym} 580 -480 0 0 {name=lMDLg lab=az_n}
C {devices/lab_pin.sym} 620 -450 0 1 {name=lMDLb lab=inl}
C {devices/lab_pin.sym} 620 -480 0 1 {name=lMDLw lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPR
W=0.8
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=lMPRt lab=vdd}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=lMPRg lab=inr}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=lMPRb lab=outr}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=lMPRw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MNR
W=1.0
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lMNRt lab=outr}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=lMNRg lab=inr}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lMNRb lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=lMNRw lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MSR
W=0.84
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=lMSRt lab=outr}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=lMSRg lab=az}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=lMSRb lab=inr}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=lMSRw lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -480 0 0 {name=MDR
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=lMDRt lab=inr}
C {devices/lab_pin.sym} 1380 -480 0 0 {name=lMDRg lab=az_n}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=lMDRb lab=inr}
C {devices/lab_pin.sym} 1420 -480 0 1 {name=lMDRw lab=vss}
