v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {wen device on the bitline side, so a read sees
one off drain on each bitline whatever din holds} 60 -460 0 0 0.3 0.3 {}
T {W = 2 in each stack: pulls 150 fF to ground and
overpowers the cell pull-up within the write window
at ss and sf cold and fs hot} 460 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -660 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 60 -630 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} 60 -600 0 0 {name=p3 lab=wen}
C {devices/ipin.sym} 60 -570 0 0 {name=p4 lab=din}
C {devices/ipin.sym} 60 -540 0 0 {name=p5 lab=din_n}
C {devices/iopin.sym} 60 -510 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M1
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -280 0 1 {name=lM1d lab=bl}
C {devices/lab_pin.sym} 180 -250 0 0 {name=lM1g lab=wen}
C {devices/lab_pin.sym} 220 -220 0 1 {name=lM1s lab=bl_pull}
C {devices/lab_pin.sym} 220 -250 0 1 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=lM2d lab=bl_pull}
C {devices/lab_pin.sym} 180 -150 0 0 {name=lM2g lab=din_n}
C {devices/lab_pin.sym} 220 -120 0 1 {name=lM2s lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=lM2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M3
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -280 0 1 {name=lM3d lab=blb}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lM3g lab=wen}
C {devices/lab_pin.sym} 520 -220 0 1 {name=lM3s lab=blb_pull}
C {devices/lab_pin.sym} 520 -250 0 1 {name=lM3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M4
W=2.0
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -180 0 1 {name=lM4d lab=blb_pull}
C {devices/lab_pin.sym} 480 -150 0 0 {name=lM4g lab=din}
C {devices/lab_pin.sym} 520 -120 0 1 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 520 -150 0 1 {name=lM4b lab=vss}
