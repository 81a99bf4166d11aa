* LECSAM mixer figures for the calibration loop

.include build/netlist/lecsam_array.spice
.include build/netlist/lecsam_trim.spice
.include build/netlist/lecsam_decoder.spice
.include build/netlist/lecsam_clkgen.spice
.include build/netlist/lecsam_inmux.spice
.include build/netlist/lecsam_chopper.spice
.include build/netlist/lecsam_comparator.spice
.include spice/lecsam_driven.spice

* The drivers below repeat benches/harness.spice in its order, so that every block gets the
* same mismatch draw as in the decks of the whole circuit.

* supplies: vdd feeds the mixer, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* inputs held at the common mode through 200 ohm per side
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 200
rinn inn_src inn 200

* 100 MHz clock from a bench buffer
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4

* LO word held at 0: the decoder takes the forced word during calibration
vlo0 lo0_src 0 0
vlo1 lo1_src 0 0
vlo2 lo2_src 0 0
vlo3 lo3_src 0 0
xlobuf0a lo0_b lo0_src vddb 0 sg13g2_inv_1
xlobuf0b lo0 lo0_b vddb 0 sg13g2_inv_1
xlobuf1a lo1_b lo1_src vddb 0 sg13g2_inv_1
xlobuf1b lo1 lo1_b vddb 0 sg13g2_inv_1
xlobuf2a lo2_b lo2_src vddb 0 sg13g2_inv_1
xlobuf2b lo2 lo2_b vddb 0 sg13g2_inv_1
xlobuf3a lo3_b lo3_src vddb 0 sg13g2_inv_1
xlobuf3b lo3 lo3_b vddb 0 sg13g2_inv_1

* reset released and calibration mode, into the engine's input loads
vrst rst_src 0 {vdd}
xrstbuf1 rst_b rst_src vddb 0 sg13g2_inv_1
xrstbuf2 rst_n rst_b vddb 0 sg13g2_inv_1
vcalmode cal_mode 0 0
vtrim0 trim_in0 0 0
vtrim1 trim_in1 0 0
vtrim2 trim_in2 0 0
vtrim3 trim_in3 0 0
vtrim4 trim_in4 0 0

* Engine outputs, as its output bridges would drive them. The control block sets their
* waveforms. ngspice solves the operating point with the DC values, so these give the state
* at time 0: code 16, latch reset, inputs on vcm, word 8 forced, chopper straight.
vtrim_n0 trim_n0 0 {vdd}
vtrim_n1 trim_n1 0 {vdd}
vtrim_n2 trim_n2 0 {vdd}
vtrim_n3 trim_n3 0 {vdd}
vtrim_n4 trim_n4 0 0
vchop_n chop_n 0 {vdd}
vcomp_en_n comp_en_n 0 {vdd}
vcomp_rst_n comp_rst_n 0 0
vcal_n cal_n 0 0
vforce8_n force8_n 0 0
vforce7_n force7_n 0 {vdd}
vready_n ready_n 0 {vdd}

* mixer without its engine, loaded by the next stage
xdut inp inn vcm outp outn clk lo0 lo1 lo2 lo3 rst_n cal_mode
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ ready trim_n0 trim_n1 trim_n2 trim_n3 trim_n4 chop_n comp_en_n comp_rst_n cal_n force8_n force7_n
+ ready_n q comp_en strobeb phi1 vdd 0 lecsam_driven
coutp outp 0 0.2p
coutn outn 0 0.2p

* Start the output pair 24 mV apart, so that the shares at code 16 show a settling well above
* the simulator's noise for every level within the offset range. Its common mode starts 12 mV
* above vcm, within 5 mV of where it settles at each corner: from 0.343 V it rose by 15 to 20 mV
* over the first cycles, and its settling moved the differential readings by up to 18 uV.
.ic v(outp)={vcm + 0.024} v(outn)={vcm}

.control
* Schedule, one entry a clock cycle. Four shares at code 16 give the pole and the level under
* each forced word, a share at code 0 and one at code 31 the trim step, and a strobe in chopper
* state 0, an idle share, the chopper swap and a strobe in state 1 the kicks. The swap moves the
* pair as phi1 next rises, so it opens a cycle of its own with no strobe. The run ends at the
* strobe place of the cycle after the last share.
compose code values 16 16 16 16 0 31 16 16 16 16
compose strobe values 0 0 0 0 0 0 1 0 0 1
compose chop values 0 0 0 0 0 0 0 0 1 1
let cycles = length(code)

* Engine timing, as in benches/offset.sp: flops switch 0.29 ns after the clk source's rising
* edge, the trim register 1.0 ns after it, and the output bridges ramp over 70 ps.
let period = 10n
let ramp = 70p
let supply = @vdd[dc]
let slots = 2 * cycles
let line = 0
* lines 0 to 4: trim bits, 5: strobe enable, 6: latch reset, 7: input mux select, 8 and 9:
* forces, 10: chopper
while line < 11
  let level = vector(slots)
  let launch = 0.29n
  let h = 0
  while h < slots
    let n = floor(h / 2)
    if line < 5
      let bit = floor(code[n] / 2^line) - 2 * floor(code[n] / 2^(line + 1))
      let level[h] = 1 - bit
    end
    if line = 5
      let level[h] = 1 - strobe[n] * (h - 2 * n = 0)
    end
    if line = 6
      let level[h] = n gt 0
    end
    if line = 7
      let level[h] = 0
    end
    if line = 8
      let level[h] = n - 2 * floor(n / 2)
    end
    if line = 9
      let level[h] = 1 - (n - 2 * floor(n / 2))
    end
    if line = 10
      let level[h] = 1 - chop[n]
    end
    let h = h + 1
  end
  if line < 5
    let launch = 1.0n
  end

  * points: the start level, then a ramp at every half cycle
  let wave = vector(2 + 4 * (slots - 1))
  let wave[0] = 0
  let wave[1] = level[0] * supply
  let h = 1
  while h < slots
    let at = h * period / 2 + launch
    let wave[4 * h - 2] = at
    let wave[4 * h - 1] = level[h - 1] * supply
    let wave[4 * h] = at + ramp
    let wave[4 * h + 1] = level[h] * supply
    let h = h + 1
  end
  if line = 0
    alter @vtrim_n0[pwl] = wave
  end
  if line = 1
    alter @vtrim_n1[pwl] = wave
  end
  if line = 2
    alter @vtrim_n2[pwl] = wave
  end
  if line = 3
    alter @vtrim_n3[pwl] = wave
  end
  if line = 4
    alter @vtrim_n4[pwl] = wave
  end
  if line = 5
    alter @vcomp_en_n[pwl] = wave
  end
  if line = 6
    alter @vcomp_rst_n[pwl] = wave
  end
  if line = 7
    alter @vcal_n[pwl] = wave
  end
  if line = 8
    alter @vforce8_n[pwl] = wave
  end
  if line = 9
    alter @vforce7_n[pwl] = wave
  end
  if line = 10
    alter @vchop_n[pwl] = wave
  end
  let line = line + 1
end
.endc

.tran 0.5n 102n
.control
save v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(q) v(strobeb) v(comp_en) v(chop_n) v(vdd)
run
rusage
wrdata cal_mixer.txt v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(q) v(strobeb) v(comp_en) v(chop_n) v(vdd)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
