Read current of one 6T cell with both bitlines held at vdd

* SUPPLY AND BITLINES
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* WORDLINE
* A kit inverter drives the wordline, so it rises with a real edge.
vwl wl_in 0 pwl(0 {vdd} 0.5n {vdd} 0.56n 0)
xwl wl_in vss vss vdd vdd wl sky130_fd_sc_hd__inv_2

* CELL
* q starts low, so bl carries the read current.
xcell bl blb wl vdd vss sram_cell
.ic v(xcell.q)=0 v(xcell.qb)={vdd}

.control
set num_threads=1
tran 5p 3n uic
meas tran i_read avg i(vbl) from=2n to=3n
let ok = 0
let read_ua = -1e6 * i_read
let ok = length(read_ua)
if ok lt 1
  echo "cell: the read current was not found"
  quit 1
end
echo "read_ua = $&read_ua"
quit 0
.endc
.end
