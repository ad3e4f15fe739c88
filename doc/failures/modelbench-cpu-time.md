# Model bench above its CPU aim

The model bench runs six times in CI and once more at each corner for a planted fault, so it aims at about 4 CPU minutes a run. Its runs on the schematic took 10.0 CPU minutes at the typical corner, 9.0 at the slow corner and 10.0 at the fast corner at their own temperatures, and 10.6 and 9.9 at the typical and fast corners at 125 C (`signoff sim -j 1 signoff/pll.toml model --corner CORNER --at temp=T`). Before the regulator settling run was lengthened from 300 to 600 ns the runs took 8.0, 8.0 and 8.7 CPU minutes at the typical, slow and fast corners. About 6.7 minutes of each run are the band table, the same deck as the range bench, which took 6.7, 5.7 and 5.8 CPU minutes at the typical, slow and fast corners. The 600 ns settling run takes about 2 minutes, and the cold starts in Icarus about 3 s for each N.

The band table costs about 50 time steps for each ring cycle at 15 to 20 ms a step, because every step evaluates the regulator's decoder and switch devices as well as the ring and buffers. It already counts only 8 to 12 ring cycles for each code (two to settle from the operating point, then half a period to settle and one period to count at each of the five levels). A looser truncation error check (trtol = 20) cut a three-level band table from 4.9 to 3.5 CPU minutes at the typical corner (the band table deck alone, on the headers of tools/hand_inputs.py, since retired), but it moved single frequencies by up to 3.9% and the slope of a band by up to 17% against the default. It is therefore used only in the two runs that give a ratio of frequencies or a load current. With three VCTRL levels a model bench run took 5.3 CPU minutes at the typical corner, before the regulator settling run was added, but the lock voltage then falls on a segment 0.3 V wide across the slope change near VDD/2 and the gain count's preset levels fall between points. The case stays open.

The lock window deck adds about 1.2 CPU minutes to each run, and the typical run with it (`signoff sim -j 1 signoff/pll.toml model --corner typical --at temp=27`) took 11.8 CPU minutes against 10.0 before. It reads PHASE_OK over 35 reference cycles, 16 rungs from 450 to 1950 ps for each side, and each cycle costs about 140 time steps at some 15 ms a step. Run alone on the typical headers of tools/hand_inputs.py (since retired) it took 69 CPU seconds, and inside the typical model bench run it took 78 s of wall time on a shared machine. A clean cycle between rungs would double the cost, so late and early rungs take turns instead. The deck keeps the default reltol. Short trial decks on the same headers cost 5.1 CPU seconds a cycle at reltol 1e-4 against 1.9 s at the default, and both dropped PHASE_OK first at 1000 ps on each side with rungs at 900, 1000 and 1100 ps.

## Three-level table and a fitted settled frequency

The model's band table now reads each code at 5/8, 1/2 and 3/8 of VDD only, the levels that the search, the gain
count and the lock use, while the range bench keeps all five. The lock point and its Kvco come from the same two
inner segments as before. Outside 3/8 to 5/8 of VDD the model extends the outer segments, where it used to read the
window's ends. Each code then costs about 8 predicted cycles instead of 12.5. Each table period must now also end
before its level does, so a ring slower than its prediction fails instead of reading across the next VCTRL step.

These are the model bench's runs on the schematic, timed by the file times of each run folder on a machine shared
with other runs, so the shares are wall minutes.

| Run | Before | After |
|---|---|---|
| Band table, with the ring input charge | 7.1 | 4.6 |
| Pump, leakage, filter, PFD and preset | 0.3 | 0.3 |
| VREG after a band step | 0.4 | 0.4 |
| Lock window ladder | 1.2 | 1.2 |
| Regulator settling, 600 ns | 2.6 | 2.5 |
| Cold starts in Icarus, N = 8 to 12 | 0.2 | 0.2 |

| Bench run | CPU minutes before | CPU minutes after |
|---|---|---|
| `signoff sim -j 1 signoff/pll.toml model --corner typical --at temp=27` | 11.6 (model part of the loop bench run) | 9.7 |
| `signoff sim -j 1 signoff/pll.toml model --corner slow --at temp=125` | 11.8 (CI run of 870722b) | 8.3 |

The VREG step run takes its time step from the fastest table point of codes 8 and 16, now at 3/8 of VDD instead of 0.3 V, so its ceiling rose by about 5% and vreg_tau_s moved from 926.9 to 932.4 ns at typical.

The bench stays above its aim of about 5 CPU minutes. The table still costs 4.6 minutes, because every time step
evaluates about 400 MOSFETs and 50 kit resistors at about 5 Newton iterations a step, with 60 to 110 steps a cycle
set by the truncation error check (ngspice rusage on a hand-run deck of four codes, typical headers). Gear
integration took 77% more steps, and device bypass and looser abstol and vntol changed nothing. The settling run is
bound by its 30 steps a cycle over 600 ns.
