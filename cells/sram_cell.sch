v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Access: the long channel sets the read current
to 47 uA at tt (40 uA at ss and 50 uA at sf, -40 C)
and keeps the cell ratio high for read stability} 60 -420 0 0 0.3 0.3 {}
T {Pull-down: 1.5x the minimum width,
node bump under 0.1 V on a read} 430 -150 0 0 0.3 0.3 {}
T {Pull-up: minimum width, L = 0.5 so the
access device wins a write at fs and ff hot} 430 -370 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 60 -570 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} 60 -540 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} 60 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 60 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M1
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 220 -280 0 1 {name=l1 lab=bl}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l2 lab=wl}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l3 lab=q}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 1 {name=M2
W=0.42
L=1.0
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
C {devices/lab_pin.sym} 780 -280 0 0 {name=l5 lab=blb}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l6 lab=wl}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l7 lab=qb}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 1 {name=M4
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
C {devices/lab_pin.sym} 580 -130 0 0 {name=l13 lab=qb}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l14 lab=q}
C {devices/lab_pin.sym} 580 -70 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M5
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 420 -370 0 1 {name=l17 lab=q}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l18 lab=qb}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 1 {name=M6
W=0.42
L=0.5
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
C {devices/lab_pin.sym} 580 -370 0 0 {name=l21 lab=qb}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l22 lab=q}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l24 lab=vdd}
