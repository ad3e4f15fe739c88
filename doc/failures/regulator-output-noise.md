# Regulator output noise above 12 nV/sqrt(Hz) below 2 MHz

`benches/regulator_noise.sp` at the slow corner gives 64 nV/sqrt(Hz) at 100 kHz and 25 nV/sqrt(Hz) at 1 MHz (code 16). The spot noise falls below 12 nV/sqrt(Hz) only above 2.2 MHz (1.4 MHz at code 31). Averaged over 100 kHz to 25 MHz the density is 9.5 nV/sqrt(Hz), which is inside the target.

Almost all of it is error amplifier noise. The loop holds VREG at twice the amplifier input, so the input pair, load and mirror noise reaches VREG doubled, and the loop bandwidth near 1 MHz needed for settling passes it unfiltered. Flicker noise dominates at 100 kHz. The string, filter resistor and tree together add about 15 nV/sqrt(Hz) at 100 kHz, and the compensated dividers add almost nothing.

Three attempts were made, each run at the slow corner, code 16:

| Step | Change | 100 kHz | Band average |
|---|---|---|---|
| Start | tail near 12 uA, pair 32u/1u, mirrors 16u/4u | 88 nV | 21 nV |
| 1 | pair 64u/1u, mirrors moved into strong inversion, tail 33 uA | 77 nV | not run |
| 2 | tail 42 uA, Miller capacitance from 5 pF to 25 pF | 74 nV | 10.1 nV |
| 3 | pair 128u/2u, loads 32u/4u, p mirror 32u/4u for flicker area | 58 nV | 9.8 nV |
| Final | tail current halved to hold the total bias near 100 uA | 64 nV | 9.5 nV |

The tap filter time constant is not the lever here. With the step-3 amplifier, a filter capacitor of 0, 1 and 4 units (8.4 pF each) gave a worst settling time of 2.8, 3.8 and 7.5 us and a 100 kHz noise of 58.3, 58.0 and 56.8 nV/sqrt(Hz), so one unit was kept. Reaching 12 nV/sqrt(Hz) at 100 kHz needs either several hundred microamperes in the amplifier or a loop bandwidth well under 100 kHz, which would push settling past 10 us. Neither was tried.
