# Wider enable switches moved the balance at the window ends

The series enable switches of `cp` (pfet 16 um, nfet 8 um) drop about 0.15 V and 90 mV at 0.4 mA, and with them in the path the up current at vctrl = 1.35 V fell to 375.6 uA against 395.3 uA at mid-rail (tt_027C_1v80). Widening them to 48 um and 16 um cut that loss from 5% to 2.5% (scratch run `wide/cur`). The `pump` bench then gave balance points of -88.8 and +86.1 ps at the ends of the inner window at tt_027C_1v80, against -69.6 and +69.0 ps before, and -105.8 and +103.2 ps against -85.6 and +86.8 ps at ss_125C_1v71 (scratch runs `s10` against `s8`). The dn enable error at ss_125C_1v71 also rose to 9.1%.

The extra drain and source area sits on the nodes between the enable switches and the steering pairs. The dn side's node swings by about 0.18 V with each dn pulse at vctrl = 0.585 V (scratch run `nodes`), and the charge it trades with vctrl changes with vctrl. An extra 50 fF on the pfet tail's drain, which hardly moves, changed the balance by under 1 ps (scratch run `share`).

The switches are back at 16 um and 8 um. The up current's loss at the top of the full window stays, and the balance at the inner window's ends is within the 100 ps design target at every corner.
