# A staggered varactor slice cancelled the top of the window

The first staggered varactor had three slices a side with gate biases of about vvar, vvar - 0.35 V and vvar - 0.75 V from a ladder below vvar, all with source, drain and body on vctrl. Seven runs of the locked band at tt_027C_1v80 gave a Kvco of 235 MHz/V at vmid, falling to about 100 MHz/V above vctrl = 1.1 V, a spread of 58% and a fine range of 3.7%.

With its body on vctrl, a slice whose gate bias is well below vmid reaches accumulation when vctrl rises, and its capacitance then grows with vctrl and cancels the other slices. The lower slice now keeps its body on vss, which gives it no accumulation branch, and the upper slice takes its bias from a ladder tap above vvar (vvar + 0.85 (vdd - vvar)). The ladder runs from vdd to vss through vvar with the same current in both halves, so it draws nothing from vvar at any supply. The `vco` bench on the final core gives 322 MHz/V with a spread of 14.8% at tt_027C_1v80, 316 MHz/V and 2.7% at ss_125C_1v71, and 318 MHz/V and 27.9% at ff_n40C_1v89. At the fast corner the sum still peaks at vmid, and its spread stays outside the 12% budget.
