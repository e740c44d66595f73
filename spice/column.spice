.subckt column clk rst_n row3 row2 row1 row0 write_en data_in data_out
+ vdd_core vdd_access vdd_phase vdd_wordline vdd_col vdd_sense vss

* SEQUENCER
xseq clk rst_n row3 row2 row1 row0 write_en data_in sa_q pre_n az az_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wen din din_n sae data_out vdd_core vdd_access vdd_phase vdd_wordline vss sequencer

* CELLS
xcell0 bl blb wl0 vdd_col vss sram_cell
xcell1 bl blb wl1 vdd_col vss sram_cell
xcell2 bl blb wl2 vdd_col vss sram_cell
xcell3 bl blb wl3 vdd_col vss sram_cell
xcell4 bl blb wl4 vdd_col vss sram_cell
xcell5 bl blb wl5 vdd_col vss sram_cell
xcell6 bl blb wl6 vdd_col vss sram_cell
xcell7 bl blb wl7 vdd_col vss sram_cell
xcell8 bl blb wl8 vdd_col vss sram_cell
xcell9 bl blb wl9 vdd_col vss sram_cell
xcell10 bl blb wl10 vdd_col vss sram_cell
xcell11 bl blb wl11 vdd_col vss sram_cell
xcell12 bl blb wl12 vdd_col vss sram_cell
xcell13 bl blb wl13 vdd_col vss sram_cell
xcell14 bl blb wl14 vdd_col vss sram_cell
xcell15 bl blb wl15 vdd_col vss sram_cell
xload bl blb vdd_col vss cell_load

* BITLINE PERIPHERY
xprecharge bl blb pre_n vdd_col precharge
xwrite bl blb wen din din_n vss write_driver

* SENSE
xsense bl blb az az_n sae s_n r_n vdd_sense vss sense_core
xlatch s_n r_n sa_q sa_q_n vdd_col vss sr_latch

* WIRE LOADS
* Estimated at 0.13 fF/um of met2 with neighbours. The sequencer sits beside
* the 16 rows: about 40 um to each wordline, 60 um to the precharge and the
* write driver, and 80 um to the sense core at the foot of the bitlines.
cwl0 wl0 vss 5f
cwl1 wl1 vss 5f
cwl2 wl2 vss 5f
cwl3 wl3 vss 5f
cwl4 wl4 vss 5f
cwl5 wl5 vss 5f
cwl6 wl6 vss 5f
cwl7 wl7 vss 5f
cwl8 wl8 vss 5f
cwl9 wl9 vss 5f
cwl10 wl10 vss 5f
cwl11 wl11 vss 5f
cwl12 wl12 vss 5f
cwl13 wl13 vss 5f
cwl14 wl14 vss 5f
cwl15 wl15 vss 5f
cpre_n pre_n vss 8f
cwen wen vss 8f
cdin din vss 8f
cdin_n din_n vss 8f
caz az vss 10f
caz_n az_n vss 10f
csae sae vss 10f
csa_q sa_q vss 10f
cs_n s_n vss 2f
cr_n r_n vss 2f

.ends column
