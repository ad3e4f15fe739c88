# Calibration deck carried a divider held in reset

The first oscillator calibration deck took the divider from the top level and held it in reset, to load PH0 as in
the loop. The divider holds about 360 transistors of kit latches and gates, which doubled the device count of the
deck and its run time (one band trial of 90 ns took two minutes at the typical corner). Its only load on PH0 is its
clock input, a kit inv_1, so the deck now places one inv_1 on PH0 instead, as the top level does on the seven other
phases.
