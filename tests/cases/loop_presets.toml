# Loop start points: preset band and pump codes and the control voltage at which each corner locks.
# preset 0 is the released preset (pump drives the filter).
ratio = 22.4
cosim = "build/cosim/nundax_mash_cosim.vvp"

[tt]
band = 35
pump = 27
preset = 0
vctrl = 1.245

kick = []

[slow]
band = 32
pump = 39
preset = 0
vctrl = 1.2

kick = []

[fast]
band = 32
pump = 39
preset = 0
vctrl = 1.2

kick = []

# Power is read at 3.2 GHz (N = 25.6) with the loop closed at its lock point.
[power]
ratio = 25.6
cosim = "build/cosim/nundax_mash_cosim_25p6.vvp"

[power.tt]
band = 48
pump = 39
preset = 0
vctrl = 1.2

kick = []
