v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {112 unselected access devices per bitline.
Every unselected cell stores 0 on the bl side, so
all 112 leak from bl and none from blb. That is the
largest leakage against a read of 1 (bl must stay high).
Sources at vss and vdd stand for the held cell nodes.
At ff and 125 C the 112 leak about 3 nA in all.} 60 -420 0 0 0.3 0.3 {}
T {Bitline wire, estimated: 128 cells at 3 um
pitch, 384 um of met1 at about 0.26 fF/um
with both neighbours and the crossing wordlines.
The 128 access junctions add 36 fF, and the
bitline is about 150 fF with the sense core.} 520 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -600 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} 60 -570 0 0 {name=p2 lab=blb}
C {devices/iopin.sym} 60 -540 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 60 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M1
W=0.42
L=1.0
nf=1
mult=112
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -180 0 1 {name=lM1d lab=bl}
C {devices/lab_pin.sym} 180 -150 0 0 {name=lM1g lab=vss}
C {devices/lab_pin.sym} 220 -120 0 1 {name=lM1s lab=vss}
C {devices/lab_pin.sym} 220 -150 0 1 {name=lM1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=M2
W=0.42
L=1.0
nf=1
mult=112
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -180 0 1 {name=lM2d lab=blb}
C {devices/lab_pin.sym} 380 -150 0 0 {name=lM2g lab=vss}
C {devices/lab_pin.sym} 420 -120 0 1 {name=lM2s lab=vdd}
C {devices/lab_pin.sym} 420 -150 0 1 {name=lM2b lab=vss}
C {devices/capa.sym} 600 -150 0 0 {name=C1
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -180 0 0 {name=lc1p lab=bl}
C {devices/lab_pin.sym} 600 -120 0 0 {name=lc1m lab=vss}
C {devices/capa.sym} 700 -150 0 0 {name=C2
m=1
value=100f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -180 0 0 {name=lc2p lab=blb}
C {devices/lab_pin.sym} 700 -120 0 0 {name=lc2m lab=vss}
