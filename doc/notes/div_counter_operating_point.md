# Operating point of the divider decks

The first deck of div2_tspc and div_counter at tt stopped in its operating point (dynamic gmin, true gmin and source stepping all failed), with the counter alone too and with rst_n low. In DC the outputs of the TSPC stages float whenever their clock holds them, and in the falling-edge stage of div_q (and the first version's TSPC retiming stages) a floating node drives the next one, so the matrix has no well-posed solution at gmin=1e-15. A deck that contains the dividers either starts its transient with uic, as the loop deck does, or sets `.option rshunt=1e10`, which leaves 70 pA at 0.7 V on a dynamic node (0.1 mV/ns on 0.5 fF) and converges in about 8 s. Since the modulus stages became static flip-flops (see the note on select drift), one deck at tt failed its operating point again with rshunt, as keeper loops with two stable states do, and ran with uic. Both ways leave the counter in an arbitrary state, so rst_n must be held low for at least six counter clocks, twelve ring cycles, while the ring runs.

Once the operating point converged, the same deck crawled: 0.3 ns of transient took 43 s with four BUFx2_ASAP7_75t_R cells on m and rst_n, against 4.7 s with plain inverter pairs in their place, with most of the time in matrix load and many rejected points. The kit netlists carry resistors down to 0.03 ohm on nodes of a few aF, which next to the floating dynamic nodes spans more than the solver's precision. A copy of the kit netlist with every resistor under 1 ohm raised to 1 ohm ran the same 0.3 ns in 6.8 s. The divider scratch runs used that copy. The kit cell generator is the place for this clamp, and it is not in it yet.
