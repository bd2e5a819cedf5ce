* Programmable divider, modulus 16 to 31

.subckt divider vdda vdd_lv vss vbn clk_p clk_n p0 p1 p2 p3 div_out

* program and modulus lines into CML
Xshift_p0 vdda vdd_lv vss vbn p0 p0_p p0_n cmos_to_cml
Xshift_p1 vdda vdd_lv vss vbn p1 p1_p p1_n cmos_to_cml
Xshift_mod vdda vdd_lv vss vbn mod3 mod2_p mod2_n cmos_to_cml

* CML cells
Xcell1 vdda vss vbn clk_p clk_n p0_p p0_n mod1_in_p mod1_in_n out1_p out1_n mod1_p mod1_n div_cml
Xcell2 vdda vss vbn out1_p out1_n p1_p p1_n mod2_p mod2_n out2_p out2_n mod1_in_p mod1_in_n div_cml

* TSPC cells, and their clock converter with its hold latch never cleared
Xclock3 vdda vdd_lv vss vbn out2_p out2_n vss vdd_lv clk3 clock3_held cml_to_cmos
Xcell3 vdd_lv vss clk3 p2 mod4 out3 mod3 div_tspc
Xcell4 vdd_lv vss out3 p3 vdd_lv out4 mod4 div_tspc

* div_out rises at the end of the first cell's mod_out pulse. One rising input clock edge
* launches it through one latch, and every cell has sampled its p bit before it.
* The converter's hold latch clears div_out when out4 falls inside the mod4 pulse, about
* seven ring cycles before that edge, so that each level lasts at least 1.5 ns.
Xoutput vdda vdd_lv vss vbn mod1_n mod1_p mod4 out4 mod1_out div_out cml_to_cmos

.ends divider
