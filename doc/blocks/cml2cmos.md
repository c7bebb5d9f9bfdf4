# LO buffer

`cml2cmos` takes the tank's swing to a full CMOS clock on `lo`, which drives the first divider stage and the LO port. The tank nodes are AC-coupled onto an lvt nfet CML pair with an 800 uA tail and 1.1 kohm loads, about 0.9 V of swing on each output. Its outputs are AC-coupled again onto two self-biased inverters, each held at its trip point by a 40 kohm feedback resistor. The inverter fed from `on` (`xin` to `xon`) drives the `lo` driver. The one fed from `op` drives nothing and only balances the loads of the CML pair. `lo` has the polarity of `tank_n`, three inversions from `tank_p`.

While `en` is low the tail's gate is grounded, the feedback resistors are opened, and `xip` is pulled high and `xin` low, so `lo` rests low and no inverter is left at its trip point.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `tank_p`, `tank_n` | in | `vtank` ± the amplitude | Tank nodes |
| `icml_ref` | in | 50 uA into the diode | Reference current from `bias` |
| `en` | in | CMOS | Enable. `lo` rests low while it is low |
| `lo` | out | CMOS, 4.8 GHz | Clock to the first TSPC stage and the LO port |
| `vdd`, `vss` | supply | 1.8 V ±5% | |

## Sizing

The pair's gates are biased at `vcm`, a copy of the 50 uA reference mirrored by a pfet pair into 25 kohm of res_high_po to ground. The resistor has the width of the bias cell's reference resistor (w = 1 um), so the product of the current and the resistance holds `vcm` at 1.1 to 1.2 V over the corners. An earlier `vcm` hung from vdd sat at 1.46 V at ff_n40C_1v89, and the gates then swung to 2.1 V at the start swing, past 1.95 V (`../failures/div-buffer-input-bias.md`). That is the design target we hold every 1.8 V device on the tank to, taken from the specification's stretch row thin_oxide_stress. The divider testbench feeds `icml_ref` from a fixed voltage across a resistor of the same width, because an ideal 50 uA hides the corner of the bias current.

The tail is one device of 16 fingers, 16 units of the 4/0.5 um diode. The first buffer set its tail with `mult=16`, which the kit's subcircuit passes only to its mismatch terms, so it ran at one unit (`../failures/div-tail-mult.md`). The pair is lvt, which keeps the tail in saturation at the 1.1 V common mode. A 50 fF MIM holds the tail's gate against the tail's ripple at twice the LO frequency.

The 50 fF coupling capacitors set the buffer's load on the tank together with the pair's gates, and the 20 kohm gate resistors put the coupling's corner near 160 MHz. The second coupling (60 fF) is about three times an inverter's gate. The inverters use lvt nfets, which gain most with the input near mid-rail, and are sized at the slow corners.

The `lo` driver's nfet (lvt, 6.6 um) is the stronger side on purpose. A duty cycle below 50% gives the first TSPC stage's pfets a longer low phase, and that phase sets the stage's speed at the slow corners. The converter is two stages. A first version with three stages and a cross-coupled latch lost its swing stage by stage and left `lo` low at 4.8 GHz (scratch run `buf_tb`, `../failures/div-converter-swing.md`). The sizes of the converter and of `tspc_div2_fast` came from one seeded search (see the note on the TSPC stages).

The wire loads are estimates: 10 um from each tank pin, 8 um on each CML output and 15 um on `lo`.

Inside the IP `lo` carries the first TSPC stage's clock gates and its wire. The chip's next stage is not known, so the benches stand in for it in two ways. The `divider` bench, behind the divider_top row, puts an inverter (nfet 2 um, pfet 4 um) driving 20 fF on `lo`, about 9 fF of gate (`PORT_LOAD` in `benches/divider.py`). The closed-loop deck of the `loop` bench puts a plain 20 fF on `lo`. No load above 20 fF has been simulated.

## Results

The buffer is part of the `divider` bench, whose rows divider_top and divider_start_states are given in the note on the TSPC stages. The `noise` bench of the CI run of commit 10cb018 puts an estimated 4 fs of jitter on the buffer.
