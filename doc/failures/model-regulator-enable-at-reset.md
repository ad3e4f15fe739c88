# Regulator enable checked before the logic's reset

The regulator model raised an error whenever its enable was neither 0 nor 1. pll_ctrl applies its asynchronous reset
at time zero, so reg_en is unknown for the first delta cycles of every run, and each logic bench run around the
model (typical parameter set) began with "regulator: enable unknown".

The regulator now treats an unknown enable as off. Unknown controls are caught by the top-level check on the falling
reference edge, after the reset has settled.
