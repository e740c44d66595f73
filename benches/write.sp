cansense write: wordline off before the precharge turns on at e5

.include spice/column.spice
.include build/spice/sequencer.spice

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK AND RESET
* Access n starts at e0 = 8.75 ns + n * 10 ns, the first rising edge after reset.
vclk clk_source 0 pulse(0 {vdd} 1.25n 60p 60p 1.19n 2.5n)
vrst rst_n_source 0 pwl(0 0 7.9n 0 7.98n {vdd})

* ACCESS INPUTS
* Four writes, inputs changed at e7 of the access before: 1 to row 0, 0 to
* row 15, 0 to row 0, 1 to row 15. Both data values reach a wordline driver of
* the first group and one of the last.
vrow row_source 0 pwl(0 0 17.5n 0 17.58n {vdd} 27.5n {vdd} 27.58n 0 37.5n 0 37.58n {vdd})
vdata data_in_source 0 pwl(0 {vdd} 17.5n {vdd} 17.58n 0 37.5n 0 37.58n {vdd})
rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
rrow0 row_source row0 1k
rrow1 row_source row1 1k
rrow2 row_source row2 1k
rrow3 row_source row3 1k
rwrite write_en vdd 1k
rdata data_in_source data_in 1k

* COLUMN
xcol clk rst_n row3 row2 row1 row0 write_en data_in data_out vdd vdd vdd vdd vdd vdd vss column
cdata_out data_out 0 10f

* STORED DATA
* Each write flips its cell.
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
set num_threads=1
save v(vdd) v(xcol.wl0) v(xcol.wl15) v(xcol.pre_n) v(xcol.bl) v(xcol.blb)
+ v(xcol.xcell0.q) v(xcol.xcell15.q)
tran 10p 50n

let vnominal = v(vdd)[0]
let wordline_off = 0.1 * vnominal
let precharge_on = 0.9 * vnominal
let margin_worst = 1e9

* EACH WRITE
* The wordline is searched from e4, after its rising edge at e3.
let access = 0
while access < 4
  let start = 8.75e-9 + 1e-8 * access
  let from = start + 5e-9
  let check = start + 10e-9
  let written = 1
  if access eq 1 | access eq 2
    let written = 0
  end
  let t_wordline = -1
  let t_precharge = -1
  let cell = -1e9
  if access - 2 * floor(access / 2) eq 0
    meas tran t_wordline when v(xcol.wl0)=$&wordline_off fall=1 td=$&from
    meas tran cell find v(xcol.xcell0.q) at=$&check
  else
    meas tran t_wordline when v(xcol.wl15)=$&wordline_off fall=1 td=$&from
    meas tran cell find v(xcol.xcell15.q) at=$&check
  end
  meas tran t_precharge when v(xcol.pre_n)=$&precharge_on fall=1 td=$&from
  if t_wordline lt 0 | t_precharge lt 0 | cell lt -1e6
    echo "write $&access: wordline fall, precharge or cell node not found"
    quit 1
  end
  if t_wordline - start gt 1e-8 | t_precharge - start gt 1e-8
    echo "write $&access: wordline or precharge edge after the access"
    quit 1
  end

  * A margin of a write that did not take means nothing.
  if (written eq 1 & cell lt 0.9 * vnominal) | (written eq 0 & cell gt 0.1 * vnominal)
    echo "write $&access: cell holds $&cell V, not the written $&written"
    quit 1
  end

  let margin = 1e9 * (t_precharge - t_wordline)
  echo "write $&access: wordline off $&t_wordline s, precharge on $&t_precharge s, margin $&margin ns"
  if margin lt margin_worst
    let margin_worst = margin
  end
  let access = access + 1
end

echo "order_margin_ns = $&margin_worst"
quit
.endc

.end
