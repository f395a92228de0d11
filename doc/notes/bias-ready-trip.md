# Ready trip from a bandgap comparator

The vcc detector in bias_core compares a divider tap of vcc with a bandgap level, so ready rises near 2.28 V at every corner and temperature instead of at about 2.9 VBE. The search then starts only with vcc at or above about 2.26 V at the die, and ready falls again about 90 mV lower. The rc delay from a core copy and the AND with vok are unchanged, so ready still needs the core to be running, and the output stage on vdig is the same.

## Design

A divider of three rppd pieces (about 580 kohm, 4 uA) sets the tap at 0.46 of vcc. The tap drives the bases of two groups of twelve npn13G2 units. Group a has its emitters on the common emitter resistor xr2, and group b reaches it through xr1. The collector loads are rhigh at a 20:1 ratio (87 kohm and 1.75 Mohm), so the collectors are equal when group a carries 20 times the current of group b. At that point Vt ln 20 (77 mV) stands across xr1 at about 0.4 uA, and xr2 carries about 9 uA. The tap at the trip is then one VBE of group a plus a PTAT drop of about 0.41 V across xr2, about 1.05 V in all. A 1.2 V level was tried first and rose 1.5 mV/K (see below). Runs at 0 and 85 C put the flat level of these units, at 0.7 uA each, near 1.05 V. The currents were raised fourfold for a while and are back at these values (see the note on the S-parameter operating point).

Below the trip group b holds its collector lower than group a's, and above it the order reverses. An NMOS pair (tail of about 2 uA through rhigh) compares the two collectors into a PMOS mirror, whose output ngood is high when vcc is good. Group a's collector reaches its gate through 1.66 Mohm, so both gates of the pair see about the same resistance. Two small inverters after ngood give nw and vok. While vcc is good, vok pulls the gate of the PMOS xmh low, and xmh shorts the top piece of the divider (xrd1, 3% of it), which raises the tap and gives the hysteresis.

The current ratio comes from resistors and not from emitter areas, because the kit draws one area factor, agauss(1, 0.1), for each npn instance. The trip moves by the ΔVBE error times about 5.3 (0.41 V of PTAT drop over 77 mV), and then by 1/0.46 at vcc. With equal groups of n units the ΔVBE error is 2.6 mV times the square root of 2/n. An area ratio of units at the same error needs several times as many units, because the unit count grows with the ratio while ln of the ratio grows slowly. Twelve units a side give an estimated 12 mV of trip spread at one sigma from the npn alone. The loads, the pair and the resistors add about 3 mV.

The detector draws about 20 uA at 2.5 V and tt, by the supply current of the cell alone against the 40 uA version, which drew about 96 uA. The 40 uA version was dropped because the kick bench lost an operating point with it (see the note on the S-parameter operating point).

## Start-up

On the 1 us ramp both npn groups begin to conduct near 1.05 V of vcc, when the tap passes one VBE, and from then on group b's collector sits below group a's until the trip, so the pair holds ngood low. Below that nothing conducts and the 40 fF cap from ngood to gnd keeps ngood low. Up to about 1.5 V the mirror's diode leaves the "vcc good" side of the pair no headroom, so ngood reads "vcc low" whatever the collectors say, and the inverter after it switches near 1.5 V, well above the 0.9 V at which ngood rests then. ready rises between 1.07 and 1.53 us on the 1 us ramp at the three corners that completed, with vcc already at its final value.

## Figures

Startup bench, `signoff sim signoff/eband_pa.toml startup --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0 -j 3 --out build/su3` at commit 192091c. The trips are vcc at the die, on the 100 us ramp for the rising trip and on a fall from vdd to 2.0 V over 70 us (about 7 mV/us at tt) for the falling trip.

| corner | ready_rise_v (V) | ready_fall_v (V) | hysteresis (mV) | ready_us, 1 us ramp | ready_us, 100 us ramp | settle_us |
|---|---|---|---|---|---|---|
| tt | no value | no value | | | | |
| ss_0c | 2.2911 | 2.1944 | 97 | 1.47 | 96.7 | 0 |
| ss_85c | 2.3022 | 2.2043 | 98 | 1.53 | 97.2 | 0 |
| ff_0c | 2.2630 | 2.1742 | 89 | 1.07 | 86.5 | 0 |
| ff_85c | no value | no value | | | | |

The runs at tt and ff_85c stopped with "timestep too small" after the kit's message that its temperature limiting function received NaN. At tt the run stopped at 91.3 us on the 100 us ramp, at the target's xqvb2, which is where ready rises. At ff_85c it stopped at 1.07 us on the 1 us ramp, at the core's na, again where ready rises. The same command at ae3d941 (xrd3 513 um, `--out build/su2`) gave 2.3006 and 2.2033 V at ss_0c, 2.3116 and 2.2133 V at ss_85c, 2.2724 and 2.1831 V at ff_0c and 2.2726 and 2.1839 V at ff_85c, and its tt run stopped in the same way at 0.67 us on the 1 us ramp. These runs fail, and the startup, ready_rise and ready_fall rows are not met at this commit.

On the three corners that ran, the rising trip lies between 2.263 and 2.302 V and the falling trip between 2.174 and 2.204 V. At ss_85c the trip of 2.302 V with three sigma of mismatch (42 to 48 mV at the sigmas below) reaches 2.344 to 2.351 V, under the die's 2.355 V at the lowest supply. The mismatch run has not been made on this version. DC sweeps of the cell alone give 2.247 V at ff_0c and 2.277 V at ss_85c, with 64 mV of hysteresis, so the bench adds about 16 to 25 mV on the rise and about 30 mV of hysteresis on its ramps.

The 40 uA version of the detector (`--out build/su` at commit 6d97f18, `-j 1`) gave a rising trip of 2.275 to 2.307 V and a falling trip of 2.194 to 2.219 V over the five corners, with 81 to 88 mV of hysteresis, and every run completed. Its inverter after the pair switched near 1.5 V, midway between the two levels of ngood. With a plain inverter, which switched near 0.9 V at ff_85c, close to the low level of ngood, the spread was 54 mV (the same command at f636991).

The first version of the detector (4 uA divider, 13 uA in the npn groups, switch gate on the comparator output) gave, at commit d74b1a8 with `-j 2`:

| corner | ready_rise_v (V) | ready_fall_v (V) | hysteresis (mV) | ready_us, 1 us ramp | ready_us, 100 us ramp | settle_us |
|---|---|---|---|---|---|---|
| tt | 2.2854 | 2.2122 | 73 | 1.15 | 91.7 | 0 |
| ss_0c | 2.3003 | 2.2213 | 79 | 1.40 | 97.1 | 0 |
| ss_85c | 2.3097 | 2.2320 | 78 | 1.49 | 97.5 | 0 |
| ff_0c | 2.2718 | 2.2057 | 66 | 1.05 | 86.8 | 0 |
| ff_85c | 2.2684 | 2.2071 | 61 | 1.07 | 86.7 | 0 |

Over 0 to 85 C at tt the trip moves by under 5 mV (scratch deck of bias_core alone on a 11.5 mV/us triangle, 2.3165, 2.3189 and 2.3216 V at 0, 27 and 85 C, before the divider was last set). The spread over the corners is 41 mV, with ss above and ff below tt. We have not separated its causes. The npn's saturation current, through the VBE in the bandgap level, and the npn base current drawn from the divider are the likely ones.

The rows of our own hold the rising trip between 2.24 and 2.34 V and the falling trip between 2.10 and 2.235 V. The lowest hysteresis of the runs that completed, 89 mV at ff_0c, stays well above the 3 to 14 mV dip that a code step makes through the source resistance.

## Mismatch

The mismatch run has not been made on the detector as it stands (commit 192091c). The 40 uA version gave, with `signoff sim corners/ready_mismatch.toml startup --corner tt --samples 20 -j 2 --out build/rm` at commit 1ec697a, 20 fixed-seed samples:

| figure | lowest | highest | mean | sigma |
|---|---|---|---|---|
| ready_rise_v | 2.2556 V (sample 3) | 2.3153 V (sample 20) | 2.2834 V | 14.1 mV |
| ready_fall_v | 2.1719 V (sample 3) | 2.2296 V (sample 20) | 2.1988 V | 13.6 mV |
| hysteresis | 83.7 mV | 85.7 mV | | |

Every sample holds the rising trip between 2.24 and 2.34 V, and the nominal run at tt repeats the figures of the table above. The first version gave, with `signoff sim corners/ready_mismatch.toml startup --corner tt -j 2` at commit d74b1a8:

| figure | lowest | highest | mean | sigma |
|---|---|---|---|---|
| ready_rise_v | 2.2663 V | 2.3284 V (sample 20) | 2.2839 V | 16.2 mV |
| ready_fall_v | 2.1936 V | 2.2533 V (sample 20) | 2.2104 V | 15.5 mV |
| hysteresis | 72.4 mV | 75.1 mV | | |

Every sample holds the rising trip between 2.24 and 2.34 V, and the run's nominal at tt repeats the figures of the table above. The sigma of 16 mV is above the 12 to 13 mV that the estimate gives, which 20 samples do not resolve. The falling trip moves with the rising one, so the hysteresis stays between 72 and 75 mV in every sample, while the falling trip itself passes 2.235 V in sample 20. The ready_fall row judges the corners without mismatch.

With this sigma the highest corner, ss_85c at 2.310 V, reaches 2.359 V at three sigma, a few mV above 2.355 V (2.375 V less the pin drop). More units a side would narrow it, at about 1/sqrt(n), and this has not been run.

## System bench

The trim timeline is unchanged. `signoff sim signoff/eband_pa.toml system --corner tt --samples 0 --at temp=27` and `signoff sim signoff/eband_pa.toml system --corner ss_0c --samples 0` at commit d74b1a8 start the search at 1.10 us and end it at 3.10 us, with trim_code 6 at tt and 9 at ss_0c (12 in the ss_0c run at 85 C), as before. The other three corners and the mismatch samples of the system bench have not been run with the new detector.

## Bench time

The falling ramp adds about 230 time points to the slow run, and the comparator adds about 8 s of CPU a run. One tt run took 48 to 50 s of CPU against 34 s for commit 9f6cd6f, measured side by side with /usr/bin/time on the same host.

## Failures met

| failure | cause | fix |
|---|---|---|
| With a PMOS mirror load on the two collectors, vok rose at 1.2 V of vcc on a fast ramp | The mirror's gate rose with vcc through its own gate capacitance, and group b's few nA could not pull it down, so the mirror was off while group a already pulled nw low | Collector loads of rhigh, which need no bias to pull up |
| With PMOS diode loads under both groups, the hysteresis was 380 mV | The diodes took about 1.5 V of gate voltage, so the npn collectors fell below the tap and the saturated npn drew base current from the divider | rhigh loads at 0.75 V of drop, and an NMOS pair to compare the collectors |
| The trip rose 1.5 mV/K, from 2.40 V at 0 C to 2.52 V at 85 C | xr2 was sized for a 1.2 V level, above this device's flat level | xr2 cut from 119 to 76 um, about 1.05 V at the tap |
| The trips lagged the ramp. On the scratch ramp of 11.5 mV/us the rising trip fell from 2.319 to 2.297 V and the hysteresis from 79 to 45 mV when this cap was cut | The 0.5 pF cap on nw, kept from the old detector, which the 1.7 uA pair charges slowly | The cap cut from 18 by 18 to 5 by 5 um, which still holds nw at vcc on the fast ramp |
| The 1 us ramp at ss_85c stopped at 0.16 us with "timestep too small" in the core's xqc1 | Not found. The run prints the kit's NaN message from an npn thermal node, as the run of 9f6cd6f at ss_85c does, which completes | A step ceiling of 50 ns on the 1 us ramp instead of 100 ns |
| ready_fall_v was 2.236 V at ss_85c, over its 2.235 V limit | The hysteresis was 74 mV there | xrd1 from 30 to 32 um, with xrd2 shortened to keep the rising trip |
| At ff_0c ready pulsed high at 1.33 V on the 100 us ramp (commit 411da7f) | The mirror's diode was on the pair's "vcc low" side. Below about 1.5 V that side had no headroom, so the output read "vcc good" while the core's ready copy came up | The diode moved to the "vcc good" side, with one more inverter (f636991) |
| The rising trip spread over 54 mV of the corners, 2.241 V at ff_85c (f636991) | The inverter after the pair switched near 0.9 V at ff_85c, close to the 0.83 V low level of its input | The inverter skewed to a 1.5 V threshold (6d97f18) |
| Gmin stepping failed in the S-parameter and DC trim decks | The hysteresis loop folded the solution as gmin came down | See the note on the S-parameter operating point |
| With xrd3 at 510 um (f9cb56e) the startup run at ss_85c stopped at the rising trip, at 96.9 us, with "timestep too small" at the core's na after the kit's npn thermal NaN message | Not found | xrd3 kept at 508 um, whose run passed |
| With the divider at 40 uA (8230930) the kick bench found no operating point at ss_85c in the high range | Follows the low-impedance divider on KLU, see the note on the S-parameter operating point | Divider and npn groups back at their first currents, trip set with xrd1 35 um and xrd3 517 um (192091c) |
| At 192091c the startup runs at tt and ff_85c stopped with "timestep too small" where ready rises, after the kit's npn thermal NaN message (at ae3d941, xrd3 513 um, the tt run) | Not found | Open |

After the merge with the trim path's headroom fix, xrd3 went from 509 to 515 um, which lowers the rising trip by about 15 mV. At ss_85c a trip of 2.31 V with three sigma of mismatch (48 mV) would have reached 2.36 V, above the 2.355 V that the die sees at the lowest supply. The startup bench then gave (`signoff sim signoff/eband_pa.toml startup --corner tt,ss_0c,ss_85c,ff_0c,ff_85c --samples 0` at the commit that made the change):

| corner | ready_rise_v | ready_fall_v |
|---|---|---|
| tt | 2.271 | 2.199 |
| ss_0c | 2.286 | 2.208 |
| ss_85c | 2.295 | 2.218 |
| ff_0c | 2.258 | 2.192 |
| ff_85c | 2.254 | 2.193 |
