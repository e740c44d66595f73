cansense read: alternating reads of a stored 1 and a stored 0

.include spice/column.spice
.include build/spice/sequencer.spice

* SUPPLIES
* Separate sources, so each group of the sequencer, the array and the sense
* core are measured apart.
vdd_core vdd_core 0 {vdd}
vdd_access vdd_access 0 {vdd}
vdd_phase vdd_phase 0 {vdd}
vdd_wordline vdd_wordline 0 {vdd}
vdd_col vdd_col 0 {vdd}
vdd_sense vdd_sense 0 {vdd}

* CLOCK AND RESET
* Access n starts at e0 = 8.75 ns + n * 10 ns, the first rising edge after reset.
vclk clk_source 0 pulse(0 {vdd} 1.25n 60p 60p 1.19n 2.5n)
vrst rst_n_source 0 pwl(0 0 7.9n 0 7.98n {vdd})

* ACCESS INPUTS
* Even accesses read row 0 (holds 1) and odd accesses read row 1 (holds 0).
vrow0 row0_source 0 pulse(0 {vdd} 17.5n 80p 80p 9.92n 20n)
rclk clk_source clk 1k
rrst rst_n_source rst_n 1k
rrow0 row0_source row0 1k
rrow1 row1 0 1k
rrow2 row2 0 1k
rrow3 row3 0 1k
rwrite write_en 0 1k
rdata data_in 0 1k

* COLUMN
xcol clk rst_n row3 row2 row1 row0 write_en data_in data_out
+ vdd_core vdd_access vdd_phase vdd_wordline vdd_col vdd_sense 0 column
cdata_out data_out 0 10f

* STORED DATA
* The latch starts at 0, so the first read sets it and every read moves it.
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.sa_q)=0 v(xcol.sa_q_n)={vdd}

.control
set num_threads=1
save v(xcol.wl0) v(xcol.wl1) v(xcol.sae) v(xcol.sa_q) v(xcol.bl) v(xcol.blb) v(vdd_core)
+ i(vdd_core) i(vdd_access) i(vdd_phase) i(vdd_wordline) i(vdd_col) i(vdd_sense)
tran 10p 90n

let vnominal = v(vdd_core)[0]
let half = vnominal / 2
let delay_worst = 0
let split_smallest = 1e9
let bitline_low = 1e9

* EACH READ
let access = 0
while access < 8
  let start = 8.75e-9 + 1e-8 * access
  let wordline = -1
  let latched = -1
  let sense = -1
  if access - 2 * floor(access / 2) eq 0
    meas tran wordline when v(xcol.wl0)=$&half rise=1 td=$&start
    meas tran latched when v(xcol.sa_q)=$&half rise=1 td=$&start
  else
    meas tran wordline when v(xcol.wl1)=$&half rise=1 td=$&start
    meas tran latched when v(xcol.sa_q)=$&half fall=1 td=$&start
  end
  meas tran sense when v(xcol.sae)=$&half rise=1 td=$&start
  if wordline lt 0 | latched lt 0 | sense lt 0
    echo "read $&access: wordline, sense enable or latch edge not found"
    quit 1
  end
  if latched - start gt 1e-8
    echo "read $&access: latch moved after the access"
    quit 1
  end

  let bl_at_sense = -1e9
  let blb_at_sense = -1e9
  meas tran bl_at_sense find v(xcol.bl) at=$&sense
  meas tran blb_at_sense find v(xcol.blb) at=$&sense
  if bl_at_sense lt -1e6 | blb_at_sense lt -1e6
    echo "read $&access: bitlines not found at sense enable"
    quit 1
  end
  let split = bl_at_sense - blb_at_sense
  if access - 2 * floor(access / 2) eq 1
    let split = -split
  end
  if split lt split_smallest
    let split_smallest = split
  end

  let delay = latched - wordline
  if delay gt delay_worst
    let delay_worst = delay
  end
  let access = access + 1
end

* BITLINE MINIMUM
let low_bl = -1e9
let low_blb = -1e9
meas tran low_bl min v(xcol.bl) from=8.75n to=88.75n
meas tran low_blb min v(xcol.blb) from=8.75n to=88.75n
if low_bl lt -1e6 | low_blb lt -1e6
  echo "bitline minimum not found"
  quit 1
end
let bitline_low = low_bl
if low_blb lt low_bl
  let bitline_low = low_blb
end

* SUPPLY CURRENT
* Averaged over accesses 2 to 7, three reads of each value.
foreach source core access phase wordline col sense
  let i_$source = 1e9
  meas tran i_$source avg i(vdd_$source) from=28.75n to=88.75n
  if i_$source gt 1e6
    echo "supply current of vdd_$source not found"
    quit 1
  end
  let idd_$source = -1e6 * i_$source
end
let idd_seq = idd_core + idd_access + idd_phase + idd_wordline
let idd = idd_seq + idd_col + idd_sense
let delay_ns = 1e9 * delay_worst
let split_mv = 1e3 * split_smallest

echo "delay_ns = $&delay_ns"
echo "idd_ua = $&idd"
echo "idd_seq_ua = $&idd_seq"
echo "idd_core_ua = $&idd_core"
echo "idd_access_ua = $&idd_access"
echo "idd_phase_ua = $&idd_phase"
echo "idd_wordline_ua = $&idd_wordline"
echo "idd_col_ua = $&idd_col"
echo "idd_sense_ua = $&idd_sense"
echo "bl_min_v = $&bitline_low"
echo "split_mv = $&split_mv"
quit
.endc

.end
