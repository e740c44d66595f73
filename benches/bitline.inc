* BITLINE PAIR
* The column's own bitlines: the 16 cells with their wordlines low, holding the
* checkerboard, the other 112 cells as their load, the precharge and the write
* driver, idle as in every read.
xcell0 bl blb vss vdd vss sram_cell
xcell1 bl blb vss vdd vss sram_cell
xcell2 bl blb vss vdd vss sram_cell
xcell3 bl blb vss vdd vss sram_cell
xcell4 bl blb vss vdd vss sram_cell
xcell5 bl blb vss vdd vss sram_cell
xcell6 bl blb vss vdd vss sram_cell
xcell7 bl blb vss vdd vss sram_cell
xcell8 bl blb vss vdd vss sram_cell
xcell9 bl blb vss vdd vss sram_cell
xcell10 bl blb vss vdd vss sram_cell
xcell11 bl blb vss vdd vss sram_cell
xcell12 bl blb vss vdd vss sram_cell
xcell13 bl blb vss vdd vss sram_cell
xcell14 bl blb vss vdd vss sram_cell
xcell15 bl blb vss vdd vss sram_cell
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge
xwrite bl blb vss vss vdd vss write_driver
.ic v(xcell0.qb)=0 v(xcell1.q)=0 v(xcell2.qb)=0 v(xcell3.q)=0 v(xcell4.qb)=0 v(xcell5.q)=0
.ic v(xcell6.qb)=0 v(xcell7.q)=0 v(xcell8.qb)=0 v(xcell9.q)=0 v(xcell10.qb)=0 v(xcell11.q)=0
.ic v(xcell12.qb)=0 v(xcell13.q)=0 v(xcell14.qb)=0 v(xcell15.q)=0
