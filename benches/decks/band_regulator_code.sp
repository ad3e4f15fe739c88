* band code {{code}}
{{bits}}

* solve once with a guessed load to find the regulator's own current
alter iload dc = {{guess}}
op
let other = {{current}} - {{guess}}

* scale the ring's read current to the settled VREG, then solve again
let load = ({{current_read}} - other*{{vreg_read}}/v(VREG))*(v(VREG)/{{vreg_read}})^{{exponent}}
alter iload dc = $&load
op
let settled_vreg{{code}} = v(VREG)
let settled_gate{{code}} = v(xregulator.gate)
let settled_feedback{{code}} = v(xregulator.feedback_half)
let settled_load{{code}} = load
destroy all
print settled_vreg{{code}} settled_gate{{code}} settled_feedback{{code}} settled_load{{code}}
