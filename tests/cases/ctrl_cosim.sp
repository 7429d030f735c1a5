ctrl_cosim: loris_ctrl in d_cosim from ideal sources, a BS pattern with 97 ones in the window
* make ctrl-cosim-test runs it from the project root, after make cosim

.param vdd = 1.2
.param tclk = 976.5625n
.param tstart = 2u
.param trst = {tstart + 10.5*tclk}
.param tstop = {tstart + 185*tclk}
.param expected = 97
.csparam tclk = {tclk}
.csparam tstart = {tstart}
.csparam tstop = {tstop}
.csparam vlogic = {vdd}
.csparam expected = {expected}

* tester pins as in the whole-loop benches: CLK rises at tstart + k*tclk, RST_N half a period after
* clock 10, test mode, short window
vclk clk 0 pulse(0 {vdd} {tstart} 1n 1n {tclk/2 - 1n} {tclk})
vrst rst_n 0 pwl(0 0 {trst} 0 {trst + 1n} {vdd})
vtest test 0 {vdd}
vlong long 0 0

* The bit for rising edge n after RST_N is set 10 ns after the falling edge before it, as the
* analog bit register does. BS is one at edges 34 to 130 and zero at 33 and 131 to 160, so the
* window 33 to 160 holds 97 ones. It is one outside the window, so a window one clock early or
* late counts 98.
.func tbit(n) {tstart + (9.5 + n)*tclk + 10n}
vbs bs 0 pwl(0 {vdd} {tbit(33)} {vdd} {tbit(33) + 1n} 0 {tbit(34)} 0 {tbit(34) + 1n} {vdd}
+ {tbit(131)} {vdd} {tbit(131) + 1n} 0 {tbit(161)} 0 {tbit(161) + 1n} {vdd})

.model loris_ctrl_vvp d_cosim simulation="ivlng" sim_args=["build/cosim/loris_ctrl_cosim.vvp"]
.include ../../benches/ctrl_cosim.inc

.control
save clk bs sdo sdo_valid
tran 10n $&tstop 0 20n
.endc

.include ../../benches/ctrl_readout.inc

.control
if serial_read eq 1
  if ctrl_count eq expected
    echo "ctrl_cosim: pass"
  else
    echo "ctrl_cosim: FAIL, serial count $&ctrl_count against $&expected"
  end
else
  echo "ctrl_cosim: FAIL, no serial count"
end
.endc
.end
