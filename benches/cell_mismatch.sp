6T cell writes and reads on the whole bitline, for mismatch samples

.param edge=100p
.param t_e3=3.75n t_e5=6.25n

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* ACCESSES
* Four accesses of 10 ns: read the stored 0, write 1, read the stored 1, write 0.
* Each wordline is on from e3 to e5, the write window. The read keeps the precharge on
* through the wordline, so both bitlines are held at vdd, the harder case for a flip.
vwl wl_in 0 pwl(0 0
+ {t_e3} 0 {t_e3+edge} {vdd} {t_e5} {vdd} {t_e5+edge} 0
+ {10n+t_e3} 0 {10n+t_e3+edge} {vdd} {10n+t_e5} {vdd} {10n+t_e5+edge} 0
+ {20n+t_e3} 0 {20n+t_e3+edge} {vdd} {20n+t_e5} {vdd} {20n+t_e5+edge} 0
+ {30n+t_e3} 0 {30n+t_e3+edge} {vdd} {30n+t_e5} {vdd} {30n+t_e5+edge} 0)
vwen wen_in 0 pwl(0 {vdd}
+ {10n+t_e3} {vdd} {10n+t_e3+edge} 0 {10n+t_e5} 0 {10n+t_e5+edge} {vdd}
+ {30n+t_e3} {vdd} {30n+t_e3+edge} 0 {30n+t_e5} 0 {30n+t_e5+edge} {vdd})
vpre pre_in 0 pwl(0 {vdd}
+ {10n+t_e3} {vdd} {10n+t_e3+edge} 0 {10n+t_e5} 0 {10n+t_e5+edge} {vdd}
+ {30n+t_e3} {vdd} {30n+t_e3+edge} 0 {30n+t_e5} 0 {30n+t_e5+edge} {vdd})
vdin din_in 0 pwl(0 {vdd} 10n {vdd} {10n+edge} 0 30n 0 {30n+edge} {vdd})
vdin_n din_n_in 0 pwl(0 0 10n 0 {10n+edge} {vdd} 30n {vdd} {30n+edge} 0)

* DRIVERS
xdrv_wl wl_in vdd vss vss vdd vdd wl sky130_fd_sc_hd__and2_2
xdrv_wen wen_in vss vss vdd vdd wen sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_din din_in vss vss vdd vdd din sky130_fd_sc_hd__inv_2
xdrv_din_n din_n_in vss vss vdd vdd din_n sky130_fd_sc_hd__inv_2
cwl wl vss 5f
cwen wen vss 8f
cpre_n pre_n vss 8f
cdin din vss 8f
cdin_n din_n vss 8f

* CELL UNDER TEST
xcell bl blb wl vdd vss sram_cell

* REST OF THE BITLINE
* The other 15 rows hold 0 on the bl side with their wordlines low.
xrow1 bl blb vss vdd vss sram_cell
xrow2 bl blb vss vdd vss sram_cell
xrow3 bl blb vss vdd vss sram_cell
xrow4 bl blb vss vdd vss sram_cell
xrow5 bl blb vss vdd vss sram_cell
xrow6 bl blb vss vdd vss sram_cell
xrow7 bl blb vss vdd vss sram_cell
xrow8 bl blb vss vdd vss sram_cell
xrow9 bl blb vss vdd vss sram_cell
xrow10 bl blb vss vdd vss sram_cell
xrow11 bl blb vss vdd vss sram_cell
xrow12 bl blb vss vdd vss sram_cell
xrow13 bl blb vss vdd vss sram_cell
xrow14 bl blb vss vdd vss sram_cell
xrow15 bl blb vss vdd vss sram_cell
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge
xwrite bl blb wen din din_n vss write_driver

* SENSE CORE
* Held in auto-zero with sense enable low, as through every write of the column.
xsense bl blb vdd vss vss s_n r_n vdd vss sense_core

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ic v(xrow1.q)=0 v(xrow1.qb)={vdd} v(xrow2.q)=0 v(xrow2.qb)={vdd} v(xrow3.q)=0 v(xrow3.qb)={vdd}
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)=0 v(xrow5.qb)={vdd} v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)=0 v(xrow7.qb)={vdd} v(xrow8.q)=0 v(xrow8.qb)={vdd} v(xrow9.q)=0 v(xrow9.qb)={vdd}
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd} v(xrow11.q)=0 v(xrow11.qb)={vdd} v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)=0 v(xrow13.qb)={vdd} v(xrow14.q)=0 v(xrow14.qb)={vdd} v(xrow15.q)=0 v(xrow15.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(wl) v(xcell.q) v(xcell.qb)
tran 10p 40n

let supply = v(vdd)[0]
let half = supply / 2

* WRITES
* From the wordline at half supply to the crossing of q and qb, for each write. A time is
* printed only if the cell still holds the new data 3 ns after the wordline falls.
* Each edge is preset to the failing value, which is what a failed measure leaves behind.
let wl_one = -1
let cross_one = -1
let wl_zero = -1
let cross_zero = -1
meas tran wl_one when v(wl)=$&half rise=1 td=10n
meas tran cross_one when v(xcell.q)=v(xcell.qb) td=10n
meas tran wl_zero when v(wl)=$&half rise=1 td=30n
meas tran cross_zero when v(xcell.q)=v(xcell.qb) td=30n
meas tran q_after_one find v(xcell.q) at=19.5n
meas tran qb_after_one find v(xcell.qb) at=19.5n
meas tran q_after_zero find v(xcell.q) at=39.5n
meas tran qb_after_zero find v(xcell.qb) at=39.5n
let written = 0
let written = (wl_one gt 0) and (cross_one gt wl_one) and (cross_one lt 20n)
+ and (wl_zero gt 0) and (cross_zero gt wl_zero) and (cross_zero lt 40n)
+ and (q_after_one gt half) and (qb_after_one lt half) and (q_after_zero lt half) and (qb_after_zero gt half)
if written
  let write_one_ns = 1e9 * (cross_one - wl_one)
  let write_zero_ns = 1e9 * (cross_zero - wl_zero)
  let write_ns = max(write_one_ns, write_zero_ns)
  echo "write_one_ns = $&write_one_ns"
  echo "write_zero_ns = $&write_zero_ns"
  echo "write_ns = $&write_ns"
else
  echo "cell_mismatch: a write did not flip the cell, or the cell lost the new data"
end

* READS
* Each read must leave the cell as it found it 3 ns after the wordline falls. The bump is the
* highest level of whichever node was low before the wordline rose.
meas tran q_before_first find v(xcell.q) at=3.5n
meas tran q_after_first find v(xcell.q) at=9.5n
meas tran q_peak_first max v(xcell.q) from=3.75n to=6.5n
meas tran qb_peak_first max v(xcell.qb) from=3.75n to=6.5n
meas tran q_before_second find v(xcell.q) at=23.5n
meas tran q_after_second find v(xcell.q) at=29.5n
meas tran q_peak_second max v(xcell.q) from=23.75n to=26.5n
meas tran qb_peak_second max v(xcell.qb) from=23.75n to=26.5n
let read_ok = 0
let read_ok = ((q_before_first gt half) eq (q_after_first gt half))
+ and ((q_before_second gt half) eq (q_after_second gt half))
echo "read_ok = $&read_ok"
if (q_before_first gt half) eq (q_before_second gt half)
  echo "cell_mismatch: both reads found the same value, so a write failed"
end
let bump_first = qb_peak_first
if q_before_first lt half
  let bump_first = q_peak_first
end
let bump_second = qb_peak_second
if q_before_second lt half
  let bump_second = q_peak_second
end
let read_bump_mv = 1e3 * max(bump_first, bump_second)
echo "read_bump_mv = $&read_bump_mv"
.endc
.end
