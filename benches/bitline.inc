* BITLINE PAIR
* The column's own bitlines. Its 16 cells sit with their wordlines low, so the
* bitlines see only their access devices, sized as in the cell, whose storage
* nodes hold the checkerboard: eight cells hold a 1 and eight a 0. The other
* 112 cells are the cell load, and the precharge and the write driver, idle
* as in every read, sit on the bitlines as in the column.
xcells_bl_one bl vss vdd vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=8 m=8
xcells_bl_zero bl vss vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=8 m=8
xcells_blb_one blb vss vss vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=8 m=8
xcells_blb_zero blb vss vdd vss sky130_fd_pr__nfet_01v8 L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42
+ ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=8 m=8
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge
xwrite bl blb vss vss vdd vss write_driver
