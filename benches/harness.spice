* LECSAM bench harness

* supplies: vdd feeds the mixer alone, vddb the bench drivers
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* vcm reference with its source resistance and decoupling
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 100
cvcm vcm 0 20p

* first IF through 200 ohm per side (the bench sets vinp and vinn)
rinp inp_src inp 200
rinn inn_src inn 200

* 100 MHz clock from a bench buffer
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
xclkbuf1 clk_b clk_src vddb 0 sg13g2_inv_1
xclkbuf2 clk clk_b vddb 0 sg13g2_inv_4

* LO word from the bench DDS, through buffers like its output flops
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

* reset from a bench buffer (the bench sets vrst)
xrstbuf1 rst_b rst_src vddb 0 sg13g2_inv_1
xrstbuf2 rst_n rst_b vddb 0 sg13g2_inv_1

* device under test, loaded by the next stage
xdut inp inn vcm outp outn clk lo0 lo1 lo2 lo3 rst_n cal_mode
+ trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_out0 trim_out1 trim_out2 trim_out3 trim_out4
+ ready vdd 0 lecsam
coutp outp 0 0.2p
coutn outn 0 0.2p

.control
* turn the word vector lo_word (one word a cycle) into bit waveforms launched 0.25 ns after each
* rising clk edge; the source steps 0.2 ns after the edge and the buffer adds about 50 ps.
* Each source's DC value is set to its first word, because ngspice takes the operating point
* from the DC value and not from the waveform at time 0.
let lo_cycles = length(lo_word)
let lo_level = @vddb[dc]
let lo_bit = 0
while lo_bit < 4
  let lo_pwl = vector(4 * lo_cycles)
  let lo_k = 0
  while lo_k < lo_cycles
    let lo_value = floor(lo_word[lo_k] / 2^lo_bit) - 2 * floor(lo_word[lo_k] / 2^(lo_bit + 1))
    let lo_pwl[4 * lo_k] = lo_k * 10e-9 + 0.2e-9
    let lo_pwl[4 * lo_k + 1] = lo_value * lo_level
    let lo_pwl[4 * lo_k + 2] = lo_k * 10e-9 + 10.15e-9
    let lo_pwl[4 * lo_k + 3] = lo_value * lo_level
    let lo_k = lo_k + 1
  end
  if lo_bit = 0
    alter @vlo0[pwl] = lo_pwl
    alter @vlo0[dc] = lo_pwl[1]
  end
  if lo_bit = 1
    alter @vlo1[pwl] = lo_pwl
    alter @vlo1[dc] = lo_pwl[1]
  end
  if lo_bit = 2
    alter @vlo2[pwl] = lo_pwl
    alter @vlo2[dc] = lo_pwl[1]
  end
  if lo_bit = 3
    alter @vlo3[pwl] = lo_pwl
    alter @vlo3[dc] = lo_pwl[1]
  end
  let lo_bit = lo_bit + 1
end
.endc
