# Buffer delay spread over mismatch exceeds the spacing budget

The mismatch bench (benches/buffer_mismatch.sp) drives eight buffers from eight 600 MHz sine sources 45 degrees apart at VREG = 0.5 V, with mos_ss_mismatch at the slow corner. One sample (.option seed=1) gave a spread of 31.9 ps between the eight buffer delays and duty cycles from 47.3% to 51.9%. The same deck without mismatch gave 0.0 ps and 49.7%. The budget for buffer spacing error is 2.5 ps, so this is not fixed yet.

The 1u input pairs, the 8% mirror skew and the 0.6u first inverters are small, and the 300 ps delay gives their offsets a long time to act. A likely fix is larger input and mirror devices at a lower tail current, which trades against the 6 fF input limit. Note that the kit draws mismatch when the deck loads, so each further sample needs its own session with a new seed.
