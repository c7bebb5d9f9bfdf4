# Half the bands stopped at the fast-hot crossing

The `vco` bench on the thin-pair core (30 fingers of 5 um, coil 2.29 nH, vtank 0.6 V) with the
`bias` cell kept all 16 bands running in run mode at tt_027C_1v80, ss_125C_1v71, ff_n40C_1v89 and
at ss_125C_1v71 at -40 C. At ff_n40C_1v89 at 125 C and 1.71 V (run in
build/dev/vco_core/v3-ff_hot, schematic) codes 8 to 15 lost their swing in run mode, and
bands_running was 8.

The bias cell put vb_run 81 mV under its replica's threshold there, against 28 mV at the slow-cold
crossing and 44 to 73 mV at the three corners. At 125 C the pair has the least transconductance
for a given overdrive, and the high codes carry the most bank loss at the lowest ωL. A scratch run
of code 15 at that crossing with vctrl at the high end and ideal biases held with the run bias
60 mV under threshold (0.44 V of swing) and stopped with 80 mV under it, so the core's window
there is about 20 to 65 mV. The offset's spread over corners (53 mV) is wider than that window,
so no single shift of the offset serves both crossings.

The swing, and with it the gate drive, follows vtank. In the same scratch run vtank at 0.63 V
still stopped at 85 mV under threshold and vtank at 0.66 V held (0.50 V of swing). The fix is in
the bias cell: a run level of vtank that rises to about 0.65 V at 125 C while staying near 0.60 V
at -40 C, or a replica offset with less spread. Until one of them is in, this crossing stays an
unmet case of the run bias.

Attempts at holding every band below threshold, in order:

| Attempt | Core | Worst case | Result |
|---|---|---|---|
| 1 | g5v0d10v5 pair, 150 to 450 um, 0.75 pF blocks, ideal 0.9 V tank supply | tt, 40 mV under threshold | code 15 stopped at every width (see vco-thick-pair-below-threshold) |
| 2 | thin pair, 24 fingers, coil 2.7 nH, ideal biases | ss_125C_1v71, code 15 | held at 30 and 45 mV under threshold, stopped at 60 mV |
| 3 | thin pair, 30 fingers, coil 2.29 nH, `bias` cell | fast-hot crossing, 81 mV under threshold | 8 of 16 bands held, all 16 at the other corners and the slow-cold crossing |

The later change of the run-mode compensation (an lvt MOS capacitor in place of the switched
MIM, with wider bias-select gates) was not an attempt at this crossing, but it moved it by one
band: the `vco` bench at the fast-hot crossing on the present core held 9 of 16 bands (codes 9
to 15 stop; scratch run `x-vco-fh`, schematic), and the row stays open with that figure.

On the drawn core (extracted netlist, 1.96 nH coil) with the stiff 0.6 V tap the same crossing
held 7 of 16 bands (run `vco-ext4`). The tank supply then got its PTAT share
(`vco-run-hold-hot-tank.md`), which is attempt 4:

| Attempt | Core | Worst case | Result |
|---|---|---|---|
| 4 | drawn core, vtank rising with temperature to 0.665 V at this crossing | fast-hot crossing, 81 mV under threshold | 12 of 16 bands held (run `vco-ext5`, extracted core), all 16 at the three corners and the slow-cold crossing |

A scratch hold of code 15 for 300 ns at this crossing with the tap at 0.675 V still stopped
(`vco-run-hold-hot-tank.md`), so the level alone cannot bring the last bands back while the
replica puts the run bias 81 mV under the threshold.

With the compensation at 67 um (run `vco-ext6`, extracted core) the crossing again held 12 of 16
bands, codes 12 to 15 stopping, with vtank at 0.665 V and the run bias 81 mV under threshold.
