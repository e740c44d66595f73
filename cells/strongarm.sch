v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PMOS input pair: lvt, 6 / 0.35 um, about 11 mV sigma for the pair
before the preamplifier gain divides it. The preamplifier outputs sit
at the inverter trip point and fall under ground bounce, which only
raises this pair's overdrive. An NMOS pair starves there at ss cold.} 60 -960 0 0 0.25 0.25 {}
T {Kickback dummies: the tail rising at evaluation lifts the
inputs through the input pair. These pull them back down
as sae_n falls, and scale with the pair across corners.
Clock inverter NMOS, tail and pair are sized for the drawn core,
whose wiring more than doubled the decision time at ss cold.
The clock PMOS only resets sae_n, so it is small to keep sae light.} 900 -960 0 0 0.25 0.25 {}
T {Output buffers: three inverters.
The SR latch loads its inputs according to its state, and
through a single inverter that shifted a slowly resolving
decision by up to 1 mV under bounce at ss cold.
Each inverter is skewed toward the edge of a decision
(strong NMOS, PMOS, NMOS, the NMOS lvt so they trip early
under bounce at ss cold), and the reset edge is slow.
latr rising means inl above inr, so outl_n falls.} 1500 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -800 0 0 {name=p1 lab=inl}
C {devices/ipin.sym} 60 -770 0 0 {name=p2 lab=inr}
C {devices/ipin.sym} 60 -740 0 0 {name=p3 lab=sae}
C {devices/opin.sym} 60 -710 0 0 {name=p4 lab=outl_n}
C {devices/opin.sym} 60 -680 0 0 {name=p5 lab=outr_n}
C {devices/iopin.sym} 60 -650 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 60 -620 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MCKP
W=1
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
C {devices/lab_pin.sym} 320 -430 0 1 {name=lMCKPt lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=lMCKPg lab=sae}
C {devices/lab_pin.sym} 320 -370 0 1 {name=lMCKPb lab=sae_n}
C {devices/lab_pin.sym} 320 -400 0 1 {name=lMCKPw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -250 0 0 {name=MCKN
W=4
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
C {devices/lab_pin.sym} 320 -280 0 1 {name=lMCKNt lab=sae_n}
C {devices/lab_pin.sym} 280 -250 0 0 {name=lMCKNg lab=sae}
C {devices/lab_pin.sym} 320 -220 0 1 {name=lMCKNb lab=vss}
C {devices/lab_pin.sym} 320 -250 0 1 {name=lMCKNw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MT
W=12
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
C {devices/lab_pin.sym} 720 -730 0 1 {name=lMTt lab=vdd}
C {devices/lab_pin.sym} 680 -700 0 0 {name=lMTg lab=sae_n}
C {devices/lab_pin.sym} 720 -670 0 1 {name=lMTb lab=tail}
C {devices/lab_pin.sym} 720 -700 0 1 {name=lMTw lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -550 0 0 {name=MI1
W=6
L=0.35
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
C {devices/lab_pin.sym} 570 -580 0 1 {name=lMI1t lab=tail}
C {devices/lab_pin.sym} 530 -550 0 0 {name=lMI1g lab=inl}
C {devices/lab_pin.sym} 570 -520 0 1 {name=lMI1b lab=p}
C {devices/lab_pin.sym} 570 -550 0 1 {name=lMI1w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -550 0 0 {name=MI2
W=6
L=0.35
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
C {devices/lab_pin.sym} 870 -580 0 1 {name=lMI2t lab=tail}
C {devices/lab_pin.sym} 830 -550 0 0 {name=lMI2g lab=inr}
C {devices/lab_pin.sym} 870 -520 0 1 {name=lMI2b lab=q}
C {devices/lab_pin.sym} 870 -550 0 1 {name=lMI2w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 -400 0 0 {name=MP3
W=2
L=0.35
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
C {devices/lab_pin.sym} 570 -430 0 1 {name=lMP3t lab=p}
C {devices/lab_pin.sym} 530 -400 0 0 {name=lMP3g lab=latr}
C {devices/lab_pin.sym} 570 -370 0 1 {name=lMP3b lab=latl}
C {devices/lab_pin.sym} 570 -400 0 1 {name=lMP3w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -400 0 0 {name=MP4
W=2
L=0.35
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
C {devices/lab_pin.sym} 870 -430 0 1 {name=lMP4t lab=q}
C {devices/lab_pin.sym} 830 -400 0 0 {name=lMP4g lab=latl}
C {devices/lab_pin.sym} 870 -370 0 1 {name=lMP4b lab=latr}
C {devices/lab_pin.sym} 870 -400 0 1 {name=lMP4w lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 550 -250 0 0 {name=MN5
W=1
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
C {devices/lab_pin.sym} 570 -280 0 1 {name=lMN5t lab=latl}
C {devices/lab_pin.sym} 530 -250 0 0 {name=lMN5g lab=latr}
C {devices/lab_pin.sym} 570 -220 0 1 {name=lMN5b lab=vss}
C {devices/lab_pin.sym} 570 -250 0 1 {name=lMN5w lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -250 0 0 {name=MN6
W=1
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
C {devices/lab_pin.sym} 870 -280 0 1 {name=lMN6t lab=latr}
C {devices/lab_pin.sym} 830 -250 0 0 {name=lMN6g lab=latl}
C {devices/lab_pin.sym} 870 -220 0 1 {name=lMN6b lab=vss}
C {devices/lab_pin.sym} 870 -250 0 1 {name=lMN6w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MR1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 570 -130 0 1 {name=lMR1t lab=latl}
C {devices/lab_pin.sym} 530 -100 0 0 {name=lMR1g lab=sae_n}
C {devices/lab_pin.sym} 570 -70 0 1 {name=lMR1b lab=vss}
C {devices/lab_pin.sym} 570 -100 0 1 {name=lMR1w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -100 0 0 {name=MR2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 870 -130 0 1 {name=lMR2t lab=latr}
C {devices/lab_pin.sym} 830 -100 0 0 {name=lMR2g lab=sae_n}
C {devices/lab_pin.sym} 870 -70 0 1 {name=lMR2b lab=vss}
C {devices/lab_pin.sym} 870 -100 0 1 {name=lMR2w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -400 0 0 {name=MR3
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -430 0 1 {name=lMR3t lab=p}
C {devices/lab_pin.sym} 1030 -400 0 0 {name=lMR3g lab=sae_n}
C {devices/lab_pin.sym} 1070 -370 0 1 {name=lMR3b lab=vss}
C {devices/lab_pin.sym} 1070 -400 0 1 {name=lMR3w lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -250 0 0 {name=MR4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1070 -280 0 1 {name=lMR4t lab=q}
C {devices/lab_pin.sym} 1030 -250 0 0 {name=lMR4g lab=sae_n}
C {devices/lab_pin.sym} 1070 -220 0 1 {name=lMR4b lab=vss}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=lMR4w lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 -700 0 0 {name=MK1
W=0.63
L=0.35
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
C {devices/lab_pin.sym} 1070 -730 0 1 {name=lMK1t lab=inl}
C {devices/lab_pin.sym} 1030 -700 0 0 {name=lMK1g lab=sae_n}
C {devices/lab_pin.sym} 1070 -670 0 1 {name=lMK1b lab=inl}
C {devices/lab_pin.sym} 1070 -700 0 1 {name=lMK1w lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -700 0 0 {name=MK2
W=0.63
L=0.35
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
C {devices/lab_pin.sym} 1270 -730 0 1 {name=lMK2t lab=inr}
C {devices/lab_pin.sym} 1230 -700 0 0 {name=lMK2g lab=sae_n}
C {devices/lab_pin.sym} 1270 -670 0 1 {name=lMK2b lab=inr}
C {devices/lab_pin.sym} 1270 -700 0 1 {name=lMK2w lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=MBL1P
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
C {devices/lab_pin.sym} 1520 -430 0 1 {name=lMBL1Pt lab=vdd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=lMBL1Pg lab=latr}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=lMBL1Pb lab=bufl1}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=lMBL1Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -250 0 0 {name=MBL1N
W=1.26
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
C {devices/lab_pin.sym} 1520 -280 0 1 {name=lMBL1Nt lab=bufl1}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=lMBL1Ng lab=latr}
C {devices/lab_pin.sym} 1520 -220 0 1 {name=lMBL1Nb lab=vss}
C {devices/lab_pin.sym} 1520 -250 0 1 {name=lMBL1Nw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MBL2P
W=2.52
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=lMBL2Pt lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=lMBL2Pg lab=bufl1}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=lMBL2Pb lab=bufl2}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=lMBL2Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=MBL2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=lMBL2Nt lab=bufl2}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=lMBL2Ng lab=bufl1}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=lMBL2Nb lab=vss}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=lMBL2Nw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MBL3P
W=0.84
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
C {devices/lab_pin.sym} 1920 -430 0 1 {name=lMBL3Pt lab=vdd}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=lMBL3Pg lab=bufl2}
C {devices/lab_pin.sym} 1920 -370 0 1 {name=lMBL3Pb lab=outl_n}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=lMBL3Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -250 0 0 {name=MBL3N
W=1.26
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
C {devices/lab_pin.sym} 1920 -280 0 1 {name=lMBL3Nt lab=outl_n}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=lMBL3Ng lab=bufl2}
C {devices/lab_pin.sym} 1920 -220 0 1 {name=lMBL3Nb lab=vss}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=lMBL3Nw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -100 0 0 {name=MBR1P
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
C {devices/lab_pin.sym} 1520 -130 0 1 {name=lMBR1Pt lab=vdd}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=lMBR1Pg lab=latl}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=lMBR1Pb lab=bufr1}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=lMBR1Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=MBR1N
W=1.26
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
C {devices/lab_pin.sym} 1520 20 0 1 {name=lMBR1Nt lab=bufr1}
C {devices/lab_pin.sym} 1480 50 0 0 {name=lMBR1Ng lab=latl}
C {devices/lab_pin.sym} 1520 80 0 1 {name=lMBR1Nb lab=vss}
C {devices/lab_pin.sym} 1520 50 0 1 {name=lMBR1Nw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MBR2P
W=2.52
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
C {devices/lab_pin.sym} 1720 -130 0 1 {name=lMBR2Pt lab=vdd}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=lMBR2Pg lab=bufr1}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=lMBR2Pb lab=bufr2}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=lMBR2Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 50 0 0 {name=MBR2N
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 20 0 1 {name=lMBR2Nt lab=bufr2}
C {devices/lab_pin.sym} 1680 50 0 0 {name=lMBR2Ng lab=bufr1}
C {devices/lab_pin.sym} 1720 80 0 1 {name=lMBR2Nb lab=vss}
C {devices/lab_pin.sym} 1720 50 0 1 {name=lMBR2Nw lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=MBR3P
W=0.84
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
C {devices/lab_pin.sym} 1920 -130 0 1 {name=lMBR3Pt lab=vdd}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=lMBR3Pg lab=bufr2}
C {devices/lab_pin.sym} 1920 -70 0 1 {name=lMBR3Pb lab=outr_n}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=lMBR3Pw lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 50 0 0 {name=MBR3N
W=1.26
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
C {devices/lab_pin.sym} 1920 20 0 1 {name=lMBR3Nt lab=outr_n}
C {devices/lab_pin.sym} 1880 50 0 0 {name=lMBR3Ng lab=bufr2}
C {devices/lab_pin.sym} 1920 80 0 1 {name=lMBR3Nb lab=vss}
C {devices/lab_pin.sym} 1920 50 0 1 {name=lMBR3Nw lab=vss}
