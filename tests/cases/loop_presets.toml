# Start points of the closed-loop bench: preset band and pump codes and the control voltage.
# The band is the one whose v_mid frequency lies nearest to N x 125 MHz in the ring sweep at that
# corner (schematic), and vctrl is where that band gives the target. The pump code sets I_cp x K_vco
# to the same product at every corner, as calibration would. preset 0 releases the preset switch.
ratio = 22.4
cosim = "build/cosim/nundax_mash_cosim.vvp"

[tt]
band = 35
pump = 99
preset = 0
vctrl = 1.248

[slow]
band = 53
pump = 121
preset = 0
vctrl = 1.17

[fast]
band = 17
pump = 68
preset = 0
vctrl = 1.26

# Power is read at 3.2 GHz (N = 25.6) with the loop closed at its lock point.
[power]
ratio = 25.6
cosim = "build/cosim/nundax_mash_cosim_25p6.vvp"

[power.tt]
band = 47
pump = 88
preset = 0
vctrl = 1.237
