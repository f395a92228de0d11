# The model bench stopped on the planted combiner fault

In the CI run of commit 800c011 the planted fault combiner_output_resonator (the combiner's output cap_cmim at four times its area) was not counted as caught. The model bench's low-range branch run at ff_85c stopped with "Timestep too small" at 2.16 ns, in a cascode device of the driver, so op1db_high had no value at that corner. The other four corners gave values and failed the row (op1db_high 6.21 dBm at ss_85c, 7.17 dBm at ss_0c). Gear integration in place of the default did not help (`signoff sim signoff/eband_pa.toml model --corner ff_85c` on a patched copy).

The model bench limited its step to 0.5 ps, twice the branch bench's 0.25 ps. With 0.25 ps the same patched run passes and gives op1db_high = 7.42 dBm at ff_85c, so the fault now fails the row at every corner that it reaches. The bench uses the branch bench's limit, which costs about 40% more CPU time a run (48 s to 68 s at ff_85c with two runs on the machine).
