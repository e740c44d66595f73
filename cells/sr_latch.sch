v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Small NAND gates: they load the StrongARM
outputs and drive one kit cell input} 60 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -660 0 0 {name=p1 lab=s_n}
C {devices/ipin.sym} 60 -630 0 0 {name=p2 lab=r_n}
C {devices/opin.sym} 60 -600 0 0 {name=p3 lab=q}
C {devices/opin.sym} 60 -570 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} 60 -540 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 60 -510 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=M1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -320 0 1 {name=lM1d lab=q}
C {devices/lab_pin.sym} 180 -350 0 0 {name=lM1g lab=s_n}
C {devices/lab_pin.sym} 220 -380 0 1 {name=lM1s lab=vdd}
C {devices/lab_pin.sym} 220 -350 0 1 {name=lM1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -350 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -320 0 1 {name=lM2d lab=q}
C {devices/lab_pin.sym} 280 -350 0 0 {name=lM2g lab=q_n}
C {devices/lab_pin.sym} 320 -380 0 1 {name=lM2s lab=vdd}
C {devices/lab_pin.sym} 320 -350 0 1 {name=lM2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M3
W=0.64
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
C {devices/lab_pin.sym} 220 -280 0 1 {name=lM3d lab=q}
C {devices/lab_pin.sym} 180 -250 0 0 {name=lM3g lab=s_n}
C {devices/lab_pin.sym} 220 -220 0 1 {name=lM3s lab=q_stack}
C {devices/lab_pin.sym} 220 -250 0 1 {name=lM3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M4
W=0.64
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
C {devices/lab_pin.sym} 220 -180 0 1 {name=lM4d lab=q_stack}
C {devices/lab_pin.sym} 180 -150 0 0 {name=lM4g lab=q_n}
C {devices/lab_pin.sym} 220 -120 0 1 {name=lM4s lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=lM4b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -350 0 0 {name=M5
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -320 0 1 {name=lM5d lab=q_n}
C {devices/lab_pin.sym} 480 -350 0 0 {name=lM5g lab=r_n}
C {devices/lab_pin.sym} 520 -380 0 1 {name=lM5s lab=vdd}
C {devices/lab_pin.sym} 520 -350 0 1 {name=lM5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -320 0 1 {name=lM6d lab=q_n}
C {devices/lab_pin.sym} 580 -350 0 0 {name=lM6g lab=q}
C {devices/lab_pin.sym} 620 -380 0 1 {name=lM6s lab=vdd}
C {devices/lab_pin.sym} 620 -350 0 1 {name=lM6b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=M7
W=0.64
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
C {devices/lab_pin.sym} 520 -280 0 1 {name=lM7d lab=q_n}
C {devices/lab_pin.sym} 480 -250 0 0 {name=lM7g lab=r_n}
C {devices/lab_pin.sym} 520 -220 0 1 {name=lM7s lab=q_n_stack}
C {devices/lab_pin.sym} 520 -250 0 1 {name=lM7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M8
W=0.64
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
C {devices/lab_pin.sym} 520 -180 0 1 {name=lM8d lab=q_n_stack}
C {devices/lab_pin.sym} 480 -150 0 0 {name=lM8g lab=q}
C {devices/lab_pin.sym} 520 -120 0 1 {name=lM8s lab=vss}
C {devices/lab_pin.sym} 520 -150 0 1 {name=lM8b lab=vss}
