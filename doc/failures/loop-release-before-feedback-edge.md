# Phase detector released ahead of a feedback edge

The first settling run released the PFD and pump at the end of the pre-roll, 200 ns after the start, and placed the
first reference edge 2 ns ahead of the next FB edge but one. An FB edge fell between the release and that reference
edge, so the PFD saw FB first and drove DN for 18 ns. VCTRL rose, FB slipped by 9 ns over three cycles and a cycle
was lost before the loop turned round. The bench now releases the PFD half an FB period before the first reference
edge, after the FB edge that precedes it.

A separate slip in the bench dropped the first reference edge from the phase record. The record was cut shortly
before that edge, after the FB edge that precedes it by about 18 ns, and the phase error code skips reference edges
that come before the first FB edge. A cut three quarters of a period early still missed that FB edge. The record now
starts one whole reference period before the first reference edge.
