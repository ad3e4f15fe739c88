# Model control check reported known controls as unknown

The first pll_model checked its controls on every reference edge with `!$isunknown` on a concatenation of reg_en,
div_en, cp_en, preset, psel, band, div_p, icp and ring_dead. Icarus Verilog 13 takes the unknown branch of that
condition even when every bit is 0 or 1, so the logic bench around the model (typical parameter set) printed
"unknown control" at standby entry and exit with every control known. A four-line bench with two known bits shows
the same thing.

The check now reduces the packed control word with XOR and compares the result with 1'bx, which Icarus evaluates
correctly. Every other unknown check in the model uses the same form.
