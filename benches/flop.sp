Clock power of one kit register at 400 MHz against its Liberty figure

* SUPPLY
* The register has a source of its own, so the clock inverter driving its
* pin is not counted.
vdd vdd 0 {vdd}
vclock_supply clock_supply 0 {vdd}

* CLOCK
* A kit clock inverter drives the pin, so the edges are those of the sequencer.
vclk clk_source 0 pulse(0 {vdd} 0.5n 60p 60p 1.19n 2.5n)
rclk clk_source clk 1k
xclock clk 0 0 clock_supply clock_supply clock sky130_fd_sc_hd__clkinv_1

* REGISTER
* D and RESET_B are held, so Q never moves and the current is the clock's own,
* as in the Liberty's internal power on CLK.
xflop clock 0 vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1
cq q 0 2f

.control
set num_threads=1
save i(vdd)
tran 5p 45n

* 16 cycles after the first five
let current = 1e9
meas tran current avg i(vdd) from=5n to=45n
if current gt 1e6
  echo "register supply current not found"
  quit 1
end
let idd = -1e6 * current
echo "idd_ua = $&idd"
quit
.endc

.end
