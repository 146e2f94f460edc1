# Conversion and quiescent benches

Every row of the specification is measured by two benches, run by `signoff run` at each corner and over the 40 mismatch samples at tt. Both feed the block from the locked test conditions (LO 910 MHz, 0.6 V peak differential; RF tones at 914 and 915 MHz, -30 dBm each; 50 kohm parallel 0.5 pF on each IF port, returned to 0.9 V).

| Bench | Deck | Post-processing | Figures |
|---|---|---|---|
| conversion | benches/conversion.sp, two RF tones and the LO, 1.65 us | benches/post/tones.py | gain_db, iip3_dbm, iip2_dbm, gain_int_db, coupling_loss_db |
| quiescent | benches/quiescent.sp, the LO alone, 0.15 us | benches/post/quiescent.py | supply_ma, offset_mv, lo_if_isolation_db |

Each run is one ngspice thread with `.options klu`, which the configuration gives to every run. KLU and ngspice's default Sparse solver give the same figures on the schematic to the printed digit, and KLU is 5.3 times faster on the block with extracted arrays (note "sky130 notes for the mixer" of the shared kit notes, section "Simulation cost"). On the schematic a conversion run takes 33.6 to 34.9 CPU s with KLU and 30.3 to 35.7 CPU s with Sparse in the forms study below, so the two solvers cost the same there.

## Short form of the conversion bench

The RF tones start at t = 0, so the IF ports carry a decay of their coupling network for some microseconds. The earlier bench waited 8 time constants and took the plain transform of the last 1 us of a 3.3 us run. The bench now ends at 1.65 us, and tones.py fits the window from 0.65 us to 1.65 us by least squares to

- a line at every whole MHz from DC to 100 MHz, and at every whole MHz within 20 MHz of each LO harmonic up to the Nyquist frequency of the step,
- one decay exp(-t/tau) of the IF port network.

All tones are whole numbers of cycles in the window, so the lines are orthogonal and the fit runs through FFTs, with the decay projected off them. The network's time constant is r_if_load (C_IF + c_if_load) + R_L C_IF, with C_IF the coupling capacitor at the corner's own passives and R_L the load resistor, both from the corner's entry of the sizing file (5.00 pF and 280.9 ns at tt, 5.60 pF and 312.4 ns at ss, 4.43 pF and 251.1 ns at ff). The formula leaves out the quad's output conductance, which shunts R_L, and lies up to 0.8 % above the time constant that the runs solve to (1.8 % with the earlier quad at L 0.15 um). The coupling capacitors leave no DC between the ports once settled, so tones.py solves for the time constant that leaves the fit no DC, within 10 % of the formula, and a record for which none exists is refused as one that decays in a way the network does not explain. The IIP2 of samples 1 and 2 in the short form (+57.28 and +53.78 dBm) lies within 0.11 dB of the same fit of the last 1 us of the 3.3 us runs at 20 ps (+57.17 and +53.68 dBm, `SIGNOFF_DIR=RUN SIGNOFF_CORNER=tt python3 benches/post/tones.py --sizing build/sizing/gilbert_mixer.json --step-ps 20` with the locked conditions in SIGNOFF_F_LO and the other parameters), where the decay has all but gone.

The decay is kept only where it is resolved. Its level is the most that the decay fitted at the network's time constant puts into the DC bin (counted as 2 |mean|) or into a bin that a figure reads, and its resolution is the larger of the floor and 5 standard errors of that level, taken from the bins outside the lines. On 22 conversion records of the schematic at tt (the nominal run and samples 1 to 21 of `signoff sim signoff/gilbert_mixer.toml conversion --corner tt --schematic`) the standard errors stand 3.0 to 4.9 dB above the floor, so the floor alone would keep a decay of numerical noise on a record that has none. A decay under its resolution is left out of the fit, no tau_ns is printed and a note says so. Its resolution is then added to each bin read in proportion to the decay's spectrum, and a record whose DC beside the network's decay (2 |mean|) exceeds the resolution is refused, because the coupling capacitors leave none. On those records every decay lies at least 38.7 dB above its resolution, and every figure is that of the earlier rule to the printed digit. In the two-core clean-clone run of commit 3dc167d every one of the sign-off's 46 conversion runs resolved its decay and printed tau_ns, and IIP2 was resolved in 33 of the 40 samples, as before.

A corner with `if_coupling_pf = 0` in the sizing file has DC-coupled IF ports. No decay is fitted there, the window waits for no time constant, and the mean of V(IFP) - V(IFN) over the window is printed as if_dc_mv, the offset that such a port carries.

The window must open at least 2 network time constants after the start (0.625 us at ss), and the plain transform (`--plain`, kept for long records) at least 8. The RF tones are read by least squares on the record's own points, because a linear resampling of a 914 MHz tone stepped at 50 ps takes up to 0.07 dB off it.

## Floor and resolution

Every product of 910, 914 and 915 MHz falls on a whole MHz, so the 2 and 7 MHz bins that served as the floor read fifth-order products (3 x 914 - 2 x 915 - 910 = 2 MHz). The floor is now the rms of the bins up to 100 MHz that no product of RF order 7 or less reaches, 36 to 100 MHz at the locked tones, and a bin among them that stands 30 dB above their median is printed as a note. Half of what solving the time constant moved a bin is added as that bin's own uncertainty. An IM3 bin less than 20 dB above this resolution voids the run, and an IM2 bin below it leaves iip2_dbm unprinted with a note.

## Choice of the step

The step is held at 50 ps by `.options trtol=100`, so the truncation error does not shorten it. A step left to float (tmax 40 to 100 ps without trtol) raised the floor by 40 to 70 dB through rejected steps. The forms below come from `python3 benches/studies/conversion_forms.py --jobs 4`, which writes each form of the deck under build/studies/conversion_forms, runs it through `signoff sim` at tt, ss_cold and ff_hot and at samples 1 and 2, and prints the table. The 10 ps form lets the step float below 10 ps, and the long form is the earlier bench, 3.3 us at 20 ps with the plain transform. CPU s is the user and system time of the run's `signoff sim` process and its children (ngspice and the post-processing), which the study takes from wait4 with four runs at once on the machine's 8 cores beside other work, at a load average of 6 to 10. The two samples of a form run one after the other in one process, and each is given half of its time. Analysis s is ngspice's Total analysis time, which counts elapsed time and rises with the load.

| Form | Run | Gain (dB) | IIP3 (dBm) | IIP2 (dBm) | IM3 (dBV) | Floor (dBV) | Rejected steps | CPU s | Analysis s, wall |
|---|---|---|---|---|---|---|---|---|---|
| 50 ps, held | tt | 14.8429 | 0.2866 | | -85.7 | -146.4 | 0 | 34.9 | 33.1 |
| 50 ps, held | ss_cold | 17.0706 | -1.8717 | | -79.2 | -142.3 | 0 | 34.8 | 32.5 |
| 50 ps, held | ff_hot | 10.4945 | 3.7052 | | -96.9 | -159.1 | 0 | 33.7 | 31.7 |
| 50 ps, held | sample 1 | 14.7095 | 0.2778 | 57.28 | -85.8 | -146.2 | 0 | 33.6 | 37.0 |
| 50 ps, held | sample 2 | 14.9944 | 0.1156 | 53.78 | -85.2 | -146.3 | 0 | 33.6 | 36.1 |
| 50 ps, held, Sparse | tt, ss_cold, ff_hot, samples 1 and 2 | the 50 ps figures above to the printed digit | | | | | 0 | 30.3 to 35.7 | 30.5 to 36.2 |
| 10 ps | tt | 14.8394 | 0.2942 | | -85.7 | -189.9 | 0 | 141.8 | 141.8 |
| 10 ps | ss_cold | 17.0691 | -1.8660 | | -79.2 | -184.8 | 0 | 142.9 | 142.7 |
| 10 ps | ff_hot | 10.4895 | 3.7123 | | -96.9 | -202.6 | 0 | 138.7 | 138.9 |
| 10 ps | sample 1 | 14.7062 | 0.2860 | 57.22 | -85.9 | -190.0 | 0 | 137.7 | 144.5 |
| 10 ps | sample 2 | 14.9908 | 0.1232 | 53.68 | -85.3 | -190.7 | 0 | 137.7 | 137.6 |
| 100 ps, held | tt | 14.8413 | 0.2583 | | -85.7 | -139.3 | 0 | 19.1 | 17.1 |
| 100 ps, held | ss_cold | 17.0612 | -1.9243 | | -79.1 | -137.4 | 0 | 19.8 | 17.4 |
| 100 ps, held | ff_hot | 10.5043 | 3.6636 | | -96.8 | -148.5 | 0 | 18.4 | 16.2 |
| 100 ps, held | sample 1 | 14.7073 | 0.3126 | 55.46 | -85.9 | -139.8 | 0 | 19.1 | 19.7 |
| 100 ps, held | sample 2 | 14.9934 | 0.0631 | 53.03 | -85.1 | -140.9 | 0 | 19.1 | 20.9 |
| 125 ps, held | tt, ss_cold, ff_hot | refused, no time constant leaves the ports without DC | | | | | 0 | 15.5 to 17.1 | 13.3 to 14.7 |
| 125 ps, held | sample 1 | 14.7318 | 0.5135 | | -86.3 | -132.3 | 0 | 17.5 | 18.6 |
| 125 ps, held | sample 2 | 15.0232 | 0.4094 | | -85.8 | -131.1 | 0 | 17.5 | 17.4 |
| 3.3 us, 20 ps, plain | tt | 14.8398 | 0.2927 | | -85.7 | -172.4 | 0 | 143.7 | 159.0 |
| 3.3 us, 20 ps, plain | ss_cold | refused, window before 8 time constants (2.50 us) | | | | | 0 | 143.8 | 158.2 |
| 3.3 us, 20 ps, plain | ff_hot | 10.4901 | 3.7129 | | -96.9 | -179.5 | 0 | 150.9 | 166.5 |
| 3.3 us, 20 ps, plain | sample 1 | 14.7066 | 0.2753 | | -85.8 | -161.0 | 0 | 142.1 | 150.8 |
| 3.3 us, 20 ps, plain | sample 2 | 14.9912 | 0.1094 | | -85.2 | -158.1 | 0 | 142.1 | 136.3 |

At 50 ps every run lies within 0.005 dB of gain and 0.009 dB of IIP3 of the 10 ps run, with no rejected step and the floor 60 to 63 dB under the IM3 bins, so 50 ps is the step. 100 ps also holds the 0.2 dB rule on gain and IIP3 (0.06 dB of IIP3 at worst, 52 dB of floor margin), but not on IIP2, which it reads 1.76 dB low in sample 1 and 0.65 dB low in sample 2, where 50 ps lies within 0.06 and 0.10 dB. 125 ps voids every corner and moves IIP3 of sample 1 by 0.23 dB, so 100 ps would leave one step of margin on a numerical cliff. The short form at tt lies 0.003 dB of gain and 0.006 dB of IIP3 from the plain transform of the 3.3 us run at 20 ps, the second simulation for the fit. The same long run at ss_cold is refused, because the earlier window at 2.3 us opened before 8 time constants of that corner's 5.60 pF.

tests/post/test_tones.py holds the fit to synthetic records: known tones with a known decay, a decay 3 % and 4 % off the network's solved to its own time constant, a second time constant of 0.5 and 3 times the first refused (one of 0.1 times the first at 0.5 tau passes with its figures), a line among the floor bins noted, a window one step before the rule refused, IM3 and IM2 bins 0.1 dB either side of the resolution with fifth-order products 30 dB above the floor, unequal IM3 bins in both orders, and truncated, garbled and incomplete records and sizing files. The behavioural polynomial mixer of tests/cases/poly_mixer.sp, simulated in the short form, returns its hand intercept (+0.28 dBm) within 0.5 dB.

## Sign-off figures of the short form

From the `make check` of the working tree that became this commit (build/signoff/gilbert_mixer/spec), IIP2 is resolved in 38 of the 40 samples, from +43.8 to +72.7 dBm with a median of +55.9 dBm. The bench before the floor was changed resolved 13 on the sizing of that time. The solved time constants lie between 0.992 and 1.000 of the formula at every corner and sample, the floor lies at least 59.1 dB under the IM3 bins, and no floor line was noted.

## Cost

| Run | Before | Now |
|---|---|---|
| One conversion run at tt, signoff sim, user and system CPU | 167 s (3.3 us, 20 ps) | 29.9 s |
| One quiescent run at tt, the same | 16 to 19 s | 13.5 s |
| res_xhigh_po instances in the schematic | 25 | 22 |

The resistor count fell because the degeneration is one stripe of 200 x 0.36 um instead of four of 50 x 0.36 um, the same body area of 72 um2 and 4.88 ohm against 4.84 ohm. The loads keep their 6 stripes a side, which the offset budget and their common-centroid arrangement need, and every bias and replica resistor was already one stripe. With fewer instances the kit's mismatch draws fall differently on the same seeds, so the 40 samples are a new set. The offset's 3 sigma range moved from -11.35 to +10.76 mV to -12.10 to +12.46 mV. R_DEG carries no DC current, so its own stripes cannot set the offset, and the change is within the 11 % to which a 40-sample sigma is known.

The whole sign-off and the clean-clone CI run are timed in the note "Sizer and whole-block schematic", section "Time step and run time".
