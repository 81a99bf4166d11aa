LECSAM logic co-simulation smoke test

.param vdd=1.2
.param period=10n
.param release=13n
.param code_pass1=13
.param code_pass2=9

.include spice/lecsam_logic.spice
.csparam vdd={vdd}
.csparam period={period}
.csparam release={release}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clock and phi1, 50 ohm drivers
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rclk clk_src clk 50
vphi1 phi1_src 0 pulse(0 {vdd} 1.4n 50p 50p {period/2-0.6n} {period})
rphi1 phi1_src phi1 50

* reset and static inputs
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rst_n 1k
rcal_mode cal_mode vss 10k
rtrim0 trim_in0 vss 10k
rtrim1 trim_in1 vdd 10k
rtrim2 trim_in2 vss 10k
rtrim3 trim_in3 vdd 10k
rtrim4 trim_in4 vss 10k

* comparator stand-in: pass 1 ends at code_pass1, pass 2 at code_pass2
bcode code 0 v = (v(t0) > {vdd/2}) + 2*(v(t1) > {vdd/2}) + 4*(v(t2) > {vdd/2})
+ + 8*(v(t3) > {vdd/2}) + 16*(v(t4) > {vdd/2})
bcomp comp_src 0 v = {vdd} * ((v(chop) > {vdd/2}) ? (v(code) < {code_pass2} + 0.5) : (v(code) > {code_pass1} + 0.5))
rcomp comp_src comp_q 1k
ccomp comp_q 0 20f

* logic under test
xlogic clk phi1 rst_n cal_mode trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 comp_q
+ t0 t1 t2 t3 t4 chop comp_en comp_rst cal force8 force8b force7 force7b ready vdd vss lecsam_logic

* loads of the next stages
ct0 t0 0 5f
ct1 t1 0 5f
ct2 t2 0 8f
ct3 t3 0 12f
ct4 t4 0 20f
cchop chop 0 20f
ccomp_en comp_en 0 5f
ccomp_rst comp_rst 0 5f
ccal cal 0 30f
cforce8 force8 0 5f
cforce8b force8b 0 5f
cforce7 force7 0 5f
cforce7b force7b 0 5f
cready ready 0 50f

.control
set num_threads=1
save clk phi1 ready t0 t1 t2 t3 t4 chop force8
tran 0.5n 1.73u
let half = vdd/2

* fail when the engine never answers
let ready_time = -1
meas tran ready_time when v(ready)=half rise=1
if ready_time < 0
  echo "ready did not rise"
  quit 1
end

* count rising clk edges from the release
let ready_cycles = floor((ready_time - 1n - release) / period) + 1
let last = length(t0) - 1
let final_code = (v(t0)[last] gt half) + 2*(v(t1)[last] gt half) + 4*(v(t2)[last] gt half) + 8*(v(t3)[last] gt half) + 16*(v(t4)[last] gt half)

* measure output delays
meas tran force_delay trig v(clk) val=half rise=1 td=90n targ v(force8) val=half cross=1 td=90n
meas tran trim_delay trig v(phi1) val=half rise=1 td=435n targ v(t3) val=half rise=1 td=435n
let force_delay_ns = force_delay * 1e9
let trim_delay_ns = trim_delay * 1e9
print ready_cycles final_code force_delay_ns trim_delay_ns
.endc

.end
