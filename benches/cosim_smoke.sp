Nundax MASH co-simulation smoke test

* The Icarus object must be built first, from the project root:
*   iverilog -g2012 -s nundax_mash_cosim -o build/cosim/nundax_mash_cosim.vvp rtl/nundax_mash_cosim.sv rtl/nundax_mash.sv
* and ngspice run from the project root, because sim_args is a relative path.
* The mean modulus over 256 cycles must be within 4/256 of 22.4 (N = 22 + 26214/65536).

.param vdd=1.2 tref=8n

* 125 MHz reference, edges at 4 ns + k*8 ns so that the samples at k*8 ns fall mid-cycle
vclk clk_src 0 pulse(0 {vdd} 4n 100p 100p {tref/2-100p} {tref})
rclk clk_src clk_a 50
cclk clk_a 0 10f

* reset released between edges, dither on
vrst rst_src 0 pwl(0 0 22n 0 22.1n {vdd})
rrst rst_src rst_a 50
vdith dith_a 0 {vdd}

* inputs, first node is in[2]
ain [dith_a rst_a clk_a] [dith rst clk] to_logic
.model to_logic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* modulator
amash [dith rst clk] [hit p3 p2 p1 p0] mash
.model mash d_cosim simulation="ivlng" sim_args=["build/cosim/nundax_mash_cosim.vvp"]

* outputs
aout [hit p3 p2 p1 p0] [hit_a p3_a p2_a p1_a p0_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef=0.6 input_load=1f t_rise=50p t_fall=50p

.control
set num_threads=1
tran 8n 2.1u 0 20p
linearize v(p0_a) v(p1_a) v(p2_a) v(p3_a) v(hit_a)

* skip reset and the first edge after it
let code = (v(p0_a) + 2*v(p1_a) + 4*v(p2_a) + 8*v(p3_a)) / 1.2
let modulus = 16 + code[5,260]
let cycles = length(modulus)
let mean_modulus = mean(modulus)
let mean_error = mean_modulus - 22 - 26214/65536
let bound_hits = mean(v(hit_a)[5,260]) * cycles / 1.2
print cycles
print mean_modulus
print mean_error
print bound_hits
.endc

.end
