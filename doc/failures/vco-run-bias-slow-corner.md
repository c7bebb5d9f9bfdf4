# The run bias was too low at the slow corner

With the limiter in place and the run bias at 0.472 of vdd (0.85 V at 1.8 V, just above the pair's 0.84 V threshold at typical), the `vco` bench at tt_027C_1v80 ran at 6.6 mW. At ss_125C_1v71 the core stopped in run mode in the first sweep, at the step from code 6 to 7 with vctrl at 0.45 V (bands_low, 0.023 V left). Scratch runs at that corner gave 0.23 V of swing at code 15 with 0.50 of vdd and 0.38 V with 0.515 of vdd. The low bands have the most tank loss, and at 125 C the pair has the least transconductance for a given overdrive, so that corner sets the run bias. With 0.515 the final core, which adds the class-C compensation cell and 20 kohm varactor gate resistors, stopped again at ss_125C_1v71 at code 15 with vctrl at 0.45 V (run `bands`, 0.092 V left).

The run bias is now 0.53 of vdd (0.954 V at 1.8 V, 0.906 V at 1.71 V). A ratio of vdd does not follow the pair's threshold and mobility, so at the typical and fast corners the pair runs with more excess than it needs, which the limiter absorbs and which costs power: the `vco` bench on the final core gives core_power_mw of 5.3 at ss_125C_1v71, 9.4 at tt_027C_1v80 and 16.3 at ff_n40C_1v89, against a budget of 4 mW at typical. A run bias that tracks the pair, for example from a replica of the pair's device, would recover most of it.

Note that this bias is above the model's threshold of the pair at every corner (0.835 V at tt_027C_1v80, 0.769 V at ss_125C_1v71, 0.864 V at ff_n40C_1v89, at 1.8 V drain). With the swing held at 0.4 to 0.7 V, a gate bias below threshold gives about a third of the class-C transconductance, and the pair would have to be about three times wider to hold run mode in the lowest band at the slow corner.
