# Pump current read too high just after a long pulse

To save runs, the `pump` bench first read both pump currents from one transient: the detector started with up set, a feedback edge reset it at 2 ns and a second one set dn at 4 ns. The dn current then read 505 uA at 4.6 ns and was still 487 uA at 8 ns, against 398 uA at DC (scratch run `p4`, tt_027C_1v80). While up had been held on, the nfet tail drew its 0.4 mA from the dump node alone, which fell to about 0 V and put the tail into triode. When dn switched on, the tail drain jumped back up and its gate-drain capacitance lifted the nfet bias line, which recovers through the reference diode with a time constant of about 15 ns.

Each current is now read from its own run, with the detector state set at the operating point, so the tail and its bias line start at DC. Shorter pulses disturb the bias lines in the same way, only less. With the feedback 1 ns off the reference, the charge per cycle moved by 2.8% from the first cycle after an enable to the next one at ss_125C_1v71 (scratch run `s8-ss`).
