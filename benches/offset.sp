* LECSAM offset before calibration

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
* at time 0: code 31, latch reset, inputs on vcm, word 8 forced, chopper straight.
vtrim_n0 trim_n0 0 0
vtrim_n1 trim_n1 0 0
vtrim_n2 trim_n2 0 0
vtrim_n3 trim_n3 0 0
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

* Start the output pair 24 mV above its common mode, differentially, so that the first strobes
* already see levels above the top of the ramp's window. 0.343 V is the common mode at code 16
* in the whole-circuit offset bench at tt and 1.08 V.
.ic v(outp)=0.355 v(outn)=0.331

.control
* Schedule, one entry a clock cycle: a ramp from code 31 down to code 0, two codes a cycle with
* three single steps near code 23, then code 0 held for eight shares, with a strobe in every
* cycle from the first share to the last share at code 0. The strobed levels fall from above
* 15 steps to below -14 steps of the level at code 16, at most two steps apart. Nine shares at
* code 16 with the comparator idle then give that level. The ramp runs first because the pair
* needs about eleven shares at code 31 to climb from its level at code 16 to the top of the window.
compose ramp_codes values 31 29 27 25 24 23 22 20 18 16 14 12 10 8 6 4 2 0 0 0 0 0 0 0 0
let ramp_cycles = length(ramp_codes)
let cycles = ramp_cycles + 9
let code = vector(cycles)
let strobe = vector(cycles)
let k = 0
while k < cycles
  let code[k] = 16
  if k lt ramp_cycles
    let code[k] = ramp_codes[k]
  end
  let strobe[k] = (k gt 0) * (k le ramp_cycles)
  let k = k + 1
end

* Engine timing, read from the engine's outputs in the whole-circuit offset bench: its flops
* switch 0.29 ns after the clk source's rising edge (1.0 ns for the trim register, clocked by
* phi1) and its output bridges ramp over 70 ps. The strobe enable opens at the rising edge and
* closes at the falling one.
let period = 10n
let ramp = 70p
let supply = @vdd[dc]
let slots = 2 * cycles
let line = 0
* lines 0 to 4: trim bits, 5: strobe enable, 6: latch reset, 7: input mux select, 8 and 9: forces
while line < 10
  * level of the bridge output in each half cycle, and its launch after the half cycle starts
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
  let line = line + 1
end
.endc

.tran 0.5n 335n
.control
save v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(q) v(clk) v(strobeb) v(comp_en) v(vdd)
run
rusage
wrdata offset.txt v(outp) v(outn) v(trim_out0) v(trim_out1) v(trim_out2) v(trim_out3) v(trim_out4) v(q) v(clk) v(strobeb) v(comp_en) v(vdd)
* this run's own CPU time, for the CI's cost report
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
