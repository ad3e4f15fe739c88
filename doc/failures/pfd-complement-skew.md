# PFD complement outputs out of step

The first output stage used a pass gate of the same size as the inverter it pairs with (0.5 um n, 1 um p). At the typical corner, with the pfd_transfer stimulus and 10 fF on each output, UPB fell 10.7 ps after UP rose and rose 3.8 ps after UP fell. The pass gate was faster than the inverter, so the current-steering pump would have had its two steering switches on together, or both off, for several picoseconds at each edge.

The pass gate was narrowed to 0.34 um n and 0.95 um p. The n device sets the skew at the rising edge of UP and the p device sets it at the falling edge, so the two were sized separately. At zero offset the worst skew is now 1.0 ps at the typical corner, 2.3 ps at the slow corner and 1.4 ps at the fast corner, and benches/pfd_transfer.sp reports it as pfd_complement_skew_up_ps and pfd_complement_skew_dn_ps.
