* SLAB macro top: power-up, reset, a host write of a trim code, then a short frame
.include fixture.spice
.include code_dc.spice
.include ../spice/slab_top.spice
.param vdd=1.8
* KLU halves the time of an operating point of the whole channel
.options klu

* trim register, compiled by make cosim
.model slab_trim_reg_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/top/slab_top_cosim.vvp"]

* Codes: the reset value, the code that the production trim found at tt for mismatch
* sample 10 (1.97 mV at mid code, 0.12 mV trimmed), and the code that the short frame carries
.param code_reset=32 code_write=26 code_short=53
.csparam code_reset={code_reset}
.csparam code_write={code_write}

* Timing: SCK at 10 MHz and idle low. A frame starts with CS_N falling at tw (ts for the
* short one), SDI changes on the falling edges, and CS_N rises half a period after the last.
.param tck=100n tedge=2n trst=4u tw=15u ts=22.5u
.param t_reset=14.5u t_write=22u t_short=25.5u
.csparam tck={tck}
.csparam tw={tw}
.csparam ts={ts}
.csparam t_reset={t_reset}
.csparam t_write={t_write}
.csparam t_short={t_short}

* frame bit i (1 to 8) of a byte, MSB first
.func fbit(n, i) {floor(n/pow(2, 8 - i)) - 2*floor(n/pow(2, 9 - i))}
.param wbyte={128 + code_write} sbyte={128 + code_short}

vsup sup 0 pwl(0 0 1u 0 2u {vdd})
eck ck 0 sup 0 1
vsigp bp inp 0
vsign bn inn 0
xtop vdda 0 inp inn ref out sck sdi cs_n rst_n sdo slab_top

* The fixture's own code inverters stay idle at code 32, since slab_top drives the bits.

* Host: complements of its signals through kit inverters, 1 kOhm and 1 pF at each pin.
* inv_1 took 45 ns to raise SCK at ss, so the host drives with inv_4.
vrsth rsth 0 pwl(0 {vdd} {trst} {vdd} {trst + tedge} 0)
vcsh csh 0 pwl(0 0 {tw} 0 {tw + tedge} {vdd} {tw + 8.5*tck} {vdd} {tw + 8.5*tck + tedge} 0
+ {ts} 0 {ts + tedge} {vdd} {ts + 7.5*tck} {vdd} {ts + 7.5*tck + tedge} 0)
vsckw sckh sckm pulse({vdd} 0 {tw + 0.5*tck} {tedge} {tedge} {0.5*tck - tedge} {tck} 8)
vscks sckm 0 pulse(0 {-vdd} {ts + 0.5*tck} {tedge} {tedge} {0.5*tck - tedge} {tck} 7)
vsdih sdih 0 pwl(0 {vdd}
+ {tw} {vdd} {tw + tedge} {vdd*(1 - fbit(wbyte, 1))}
+ {tw + tck} {vdd*(1 - fbit(wbyte, 1))} {tw + tck + tedge} {vdd*(1 - fbit(wbyte, 2))}
+ {tw + 2*tck} {vdd*(1 - fbit(wbyte, 2))} {tw + 2*tck + tedge} {vdd*(1 - fbit(wbyte, 3))}
+ {tw + 3*tck} {vdd*(1 - fbit(wbyte, 3))} {tw + 3*tck + tedge} {vdd*(1 - fbit(wbyte, 4))}
+ {tw + 4*tck} {vdd*(1 - fbit(wbyte, 4))} {tw + 4*tck + tedge} {vdd*(1 - fbit(wbyte, 5))}
+ {tw + 5*tck} {vdd*(1 - fbit(wbyte, 5))} {tw + 5*tck + tedge} {vdd*(1 - fbit(wbyte, 6))}
+ {tw + 6*tck} {vdd*(1 - fbit(wbyte, 6))} {tw + 6*tck + tedge} {vdd*(1 - fbit(wbyte, 7))}
+ {tw + 7*tck} {vdd*(1 - fbit(wbyte, 7))} {tw + 7*tck + tedge} {vdd*(1 - fbit(wbyte, 8))}
+ {tw + 8*tck} {vdd*(1 - fbit(wbyte, 8))} {tw + 8*tck + tedge} {vdd}
+ {ts} {vdd} {ts + tedge} {vdd*(1 - fbit(sbyte, 1))}
+ {ts + tck} {vdd*(1 - fbit(sbyte, 1))} {ts + tck + tedge} {vdd*(1 - fbit(sbyte, 2))}
+ {ts + 2*tck} {vdd*(1 - fbit(sbyte, 2))} {ts + 2*tck + tedge} {vdd*(1 - fbit(sbyte, 3))}
+ {ts + 3*tck} {vdd*(1 - fbit(sbyte, 3))} {ts + 3*tck + tedge} {vdd*(1 - fbit(sbyte, 4))}
+ {ts + 4*tck} {vdd*(1 - fbit(sbyte, 4))} {ts + 4*tck + tedge} {vdd*(1 - fbit(sbyte, 5))}
+ {ts + 5*tck} {vdd*(1 - fbit(sbyte, 5))} {ts + 5*tck + tedge} {vdd*(1 - fbit(sbyte, 6))}
+ {ts + 6*tck} {vdd*(1 - fbit(sbyte, 6))} {ts + 6*tck + tedge} {vdd*(1 - fbit(sbyte, 7))}
+ {ts + 7*tck} {vdd*(1 - fbit(sbyte, 7))} {ts + 7*tck + tedge} {vdd})

xhrst rsth 0 0 dig dig rsto sky130_fd_sc_hd__inv_4
xhcs csh 0 0 dig dig cso sky130_fd_sc_hd__inv_4
xhsck sckh 0 0 dig dig scko sky130_fd_sc_hd__inv_4
xhsdi sdih 0 0 dig dig sdio sky130_fd_sc_hd__inv_4
rrst rsto rst_n 1k
rcs cso cs_n 1k
rsck scko sck 1k
rsdi sdio sdi 1k
crst rst_n 0 1p
ccs cs_n 0 1p
csck sck 0 1p
csdi sdi 0 1p

* SDO into the host's input and its trace
csdo sdo 0 2p

.control
* One transient only: the register's time can't go back, so a second analysis would
* start it from the state where the first one ended
.include op_transient.inc
save v(out) v(ref) v(inp) v(inn) v(vdda) v(sdo) v(xtop.b0) v(xtop.b1) v(xtop.b2) v(xtop.b3)
+ v(xtop.b4) v(xtop.b5)
tran 100n 26u
let vosall = 1000*((v(out) - v(ref))/20 - (v(inp) - v(inn)))
let supply = v(vdda)
let sdo_wave = v(sdo)
let bit0 = v(xtop.b0)
let bit1 = v(xtop.b1)
let bit2 = v(xtop.b2)
let bit3 = v(xtop.b3)
let bit4 = v(xtop.b4)
let bit5 = v(xtop.b5)

* code after reset, after the write and after the short frame
let check_times = vector(3)
let check_times[0] = t_reset
let check_times[1] = t_write
let check_times[2] = t_short
let check_codes = vector(3)
let check_codes[0] = code_reset
let check_codes[1] = code_write
let check_codes[2] = code_write

* SDO read 5 ns before the rising edge that follows falling edges 2 to 7 of each frame, which
* carry code bits 5 down to 0: the old code during the write, the new one during the short frame
let sdo_times = vector(12)
let sdo_codes = vector(12)
let sdo_bits = vector(12)
let slot = 0
while slot lt 6
  let sdo_times[slot] = tw + (slot + 2.45)*tck
  let sdo_times[slot + 6] = ts + (slot + 2.45)*tck
  let sdo_codes[slot] = code_reset
  let sdo_codes[slot + 6] = code_write
  let sdo_bits[slot] = 5 - slot
  let sdo_bits[slot + 6] = 5 - slot
  let slot = slot + 1
end
.include top_figures.inc
print code_errors sdo_errors vos_reset_mv vos_write_mv step_mv short_shift_uv
.endc
.end
