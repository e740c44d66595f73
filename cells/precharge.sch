v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Precharge: restores a 0.8 V swing on 150 fF
well inside the 6.25 ns window at ss cold} 60 -420 0 0 0.3 0.3 {}
T {Equalizer: half width, only
trims the last few millivolts} 560 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 60 -570 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=pre_n}
C {devices/iopin.sym} 60 -510 0 0 {name=p4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -170 0 1 {name=lM1d lab=bl}
C {devices/lab_pin.sym} 180 -200 0 0 {name=lM1g lab=pre_n}
C {devices/lab_pin.sym} 220 -230 0 1 {name=lM1s lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 1 {name=lM1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M2
W=1.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -170 0 1 {name=lM2d lab=blb}
C {devices/lab_pin.sym} 380 -200 0 0 {name=lM2g lab=pre_n}
C {devices/lab_pin.sym} 420 -230 0 1 {name=lM2s lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 1 {name=lM2b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M3
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -170 0 1 {name=lM3d lab=blb}
C {devices/lab_pin.sym} 580 -200 0 0 {name=lM3g lab=pre_n}
C {devices/lab_pin.sym} 620 -230 0 1 {name=lM3s lab=bl}
C {devices/lab_pin.sym} 620 -200 0 1 {name=lM3b lab=vdd}
