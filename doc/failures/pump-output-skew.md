# Detector outputs skewed by the pass gate

Each detector channel makes its positive output through a pass gate and an inverter and its negative output through two inverters, so `dn` and `upb`, which drive the two pump switches, should switch together. With the pass gate at 0.84/1.68 um, `dn` rose 17 ps before `upb` fell and fell 12 ps before `upb` rose (scratch run `edges`, tt_027C_1v80). Once the pump currents were matched, the pump delivered 10.5 fC more up than dn charge per cycle with aligned inputs, and the `pump` bench gave static_phase_error_ps of 26.5 at tt_027C_1v80.

The pass gate is now 0.5/1 um, which slows the positive outputs to match. The net charge with aligned inputs fell to 1.3 fC, and the `pump` bench gave static_phase_error_ps of 3.5, 6.1 and 3.8 at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89.
