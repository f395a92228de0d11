# The power plan's last point sat on the end of the transient

The first model bench ended its PWL power plan with a point at exactly the stop time of the transient. At ss_85c ngspice stopped with "Timestep too small" at that time in the high-range branch run, with a 0.5 ps and with a 0.4 ps step limit alike, while tt had passed (`signoff sim signoff/eband_pa.toml model --corner ss_85c --samples 0` on the work tree before commit d62456d). The plan now ends at the ramp of its last step and the source holds that level to the end, and the run passes at all five corners.
