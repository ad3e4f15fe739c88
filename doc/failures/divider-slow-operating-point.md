# Divider operating point dominates run time

The first version of benches/divider_count.sp solved a full operating point before every transient. At the typical corner the operating point of the divider, held in reset with its twelve latches, took about 3700 Newton iterations, which cost more than 30 ns of transient that followed it. One count run took about two minutes and the bench as a whole would have run for over twenty minutes a corner.

The divider benches now start each transient with `uic` from all nodes at zero. EN is held low for the first 3.3 ns, so the latches are cleared before the first CLK edge that matters and the counts do not depend on the start. With `uic` and reltol 1e-3 a run takes about 30 s. You should expect the same cost if you put the divider in a closed-loop deck with a plain operating point.
