cansense column: checkerboard and its inverse under rail bounce

.include spice/column.spice
.include build/spice/sequencer.spice

* SUPPLY AND BOUNCE
* One waveform drives both bounce sources: vdd falls and vss rises by 100 mV
* as sense enable rises in each read (e4 + 0.2 ns), and both recover at e6.
vsupply supply 0 {vdd}
ebounce_vdd supply vdd bounce 0 1
ebounce_vss vss 0 bounce 0 1
vbounce bounce 0 pwl(0 0
+ 173.95n 0 174.15n 0.1 176.25n 0.1 176.45n 0
+ 183.95n 0 184.15n 0.1 186.25n 0.1 186.45n 0
+ 193.95n 0 194.15n 0.1 196.25n 0.1 196.45n 0
+ 203.95n 0 204.15n 0.1 206.25n 0.1 206.45n 0
+ 213.95n 0 214.15n 0.1 216.25n 0.1 216.45n 0
+ 223.95n 0 224.15n 0.1 226.25n 0.1 226.45n 0
+ 233.95n 0 234.15n 0.1 236.25n 0.1 236.45n 0
+ 243.95n 0 244.15n 0.1 246.25n 0.1 246.45n 0
+ 253.95n 0 254.15n 0.1 256.25n 0.1 256.45n 0
+ 263.95n 0 264.15n 0.1 266.25n 0.1 266.45n 0
+ 273.95n 0 274.15n 0.1 276.25n 0.1 276.45n 0
+ 283.95n 0 284.15n 0.1 286.25n 0.1 286.45n 0
+ 293.95n 0 294.15n 0.1 296.25n 0.1 296.45n 0
+ 303.95n 0 304.15n 0.1 306.25n 0.1 306.45n 0
+ 313.95n 0 314.15n 0.1 316.25n 0.1 316.45n 0
+ 323.95n 0 324.15n 0.1 326.25n 0.1 326.45n 0
+ 493.95n 0 494.15n 0.1 496.25n 0.1 496.45n 0
+ 503.95n 0 504.15n 0.1 506.25n 0.1 506.45n 0
+ 513.95n 0 514.15n 0.1 516.25n 0.1 516.45n 0
+ 523.95n 0 524.15n 0.1 526.25n 0.1 526.45n 0
+ 533.95n 0 534.15n 0.1 536.25n 0.1 536.45n 0
+ 543.95n 0 544.15n 0.1 546.25n 0.1 546.45n 0
+ 553.95n 0 554.15n 0.1 556.25n 0.1 556.45n 0
+ 563.95n 0 564.15n 0.1 566.25n 0.1 566.45n 0
+ 573.95n 0 574.15n 0.1 576.25n 0.1 576.45n 0
+ 583.95n 0 584.15n 0.1 586.25n 0.1 586.45n 0
+ 593.95n 0 594.15n 0.1 596.25n 0.1 596.45n 0
+ 603.95n 0 604.15n 0.1 606.25n 0.1 606.45n 0
+ 613.95n 0 614.15n 0.1 616.25n 0.1 616.45n 0
+ 623.95n 0 624.15n 0.1 626.25n 0.1 626.45n 0
+ 633.95n 0 634.15n 0.1 636.25n 0.1 636.45n 0
+ 643.95n 0 644.15n 0.1 646.25n 0.1 646.45n 0)

* CLOCK AND RESET
* Access n starts at e0 = 8.75 ns + n * 10 ns, the first rising edge after reset.
vclk clk_source 0 pulse(0 {vdd} 1.25n 60p 60p 1.19n 2.5n)
vrst rst_n_source 0 pwl(0 0 7.9n 0 7.98n {vdd})

* ACCESS INPUTS
* Each access takes its inputs at e7 of the access before, so they are
* steady while the input latches are open from e0 to e2.
* Accesses 0-15 write the checkerboard (row r holds r mod 2), 16-31 read it,
* 32-47 write the inverse and 48-63 read that.
vrow0 row0_source 0 pulse(0 {vdd} 17.5n 80p 80p 9.92n 20n)
vrow1 row1_source 0 pulse(0 {vdd} 27.5n 80p 80p 19.92n 40n)
vrow2 row2_source 0 pulse(0 {vdd} 47.5n 80p 80p 39.92n 80n)
vrow3 row3_source 0 pulse(0 {vdd} 87.5n 80p 80p 79.92n 160n)
vwrite write_en_source 0 pwl(0 {vdd} 167.5n {vdd} 167.58n 0 327.5n 0 327.58n {vdd} 487.5n {vdd} 487.58n 0)
vdata data_in_source 0 pwl(0 0
+ 17.50n 0 17.58n {vdd} 27.50n {vdd} 27.58n 0
+ 37.50n 0 37.58n {vdd} 47.50n {vdd} 47.58n 0
+ 57.50n 0 57.58n {vdd} 67.50n {vdd} 67.58n 0
+ 77.50n 0 77.58n {vdd} 87.50n {vdd} 87.58n 0
+ 97.50n 0 97.58n {vdd} 107.50n {vdd} 107.58n 0
+ 117.50n 0 117.58n {vdd} 127.50n {vdd} 127.58n 0
+ 137.50n 0 137.58n {vdd} 147.50n {vdd} 147.58n 0
+ 157.50n 0 157.58n {vdd} 337.50n {vdd} 337.58n 0
+ 347.50n 0 347.58n {vdd} 357.50n {vdd} 357.58n 0
+ 367.50n 0 367.58n {vdd} 377.50n {vdd} 377.58n 0
+ 387.50n 0 387.58n {vdd} 397.50n {vdd} 397.58n 0
+ 407.50n 0 407.58n {vdd} 417.50n {vdd} 417.58n 0
+ 427.50n 0 427.58n {vdd} 437.50n {vdd} 437.58n 0
+ 447.50n 0 447.58n {vdd} 457.50n {vdd} 457.58n 0
+ 467.50n 0 467.58n {vdd} 477.50n {vdd} 477.58n 0)

* SOURCE IMPEDANCE
rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
rrow0 row0_source row0 1k
rrow1 row1_source row1 1k
rrow2 row2_source row2 1k
rrow3 row3_source row3 1k
rwrite write_en_source write_en 1k
rdata data_in_source data_in 1k

* COLUMN
xcol clk rst_n row3 row2 row1 row0 write_en data_in data_out vdd vdd vdd vdd vdd vdd vss column
cdata_out data_out 0 10f

.control
set num_threads=1
save v(supply) v(data_out) v(xcol.xsense.inl) v(xcol.xsense.inr)
tran 20p 652n

* READ CHECK
* A read of access n is registered at e0 of access n + 1 and sampled 2 ns later.
let vnominal = v(supply)[0]
let errors = 0
let block = 0
while block < 2
  let row = 0
  while row < 16
    let access = 16 + 32 * block + row
    let tsample = 8.75e-9 + 1e-8 * (access + 1) + 2e-9
    let expected = row - 2 * floor(row / 2)
    if block = 1
      let expected = 1 - expected
    end
    let level = -1e9
    meas tran level find v(data_out) at=$&tsample
    if level lt -1e6
      echo "data_out not found for access $&access"
      quit 1
    end
    * A level stuck between 10% and 90% of the supply is no read at all.
    let read = level gt vnominal / 2
    let settled = (level lt 0.1 * vnominal) or (level gt 0.9 * vnominal)
    echo "access $&access, row $&row: read $&read, written $&expected, level $&level V"
    if (read ne expected) or (settled eq 0)
      let errors = errors + 1
    end
    let row = row + 1
  end
  let block = block + 1
end

* PREAMP INPUT EXTREMES
let low_l = -1e9
let low_r = -1e9
let high_l = -1e9
let high_r = -1e9
meas tran low_l min v(xcol.xsense.inl) from=8.75n to=652n
meas tran low_r min v(xcol.xsense.inr) from=8.75n to=652n
meas tran high_l max v(xcol.xsense.inl) from=8.75n to=652n
meas tran high_r max v(xcol.xsense.inr) from=8.75n to=652n
if low_l lt -1e6 | low_r lt -1e6 | high_l lt -1e6 | high_r lt -1e6
  echo "preamp input extremes not found"
  quit 1
end
let preamp_min = low_l
if low_r lt low_l
  let preamp_min = low_r
end
let preamp_over = high_l - vnominal
if high_r gt high_l
  let preamp_over = high_r - vnominal
end
let preamp_headroom = 0.3 - preamp_over

echo "errors = $&errors"
echo "preamp_in_min_v = $&preamp_min"
echo "preamp_in_over_v = $&preamp_over"
echo "preamp_in_headroom_v = $&preamp_headroom"
quit
.endc

.end
