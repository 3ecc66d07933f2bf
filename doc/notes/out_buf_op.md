# Operating point of out_buf decks

The first out_buf deck at tt failed its operating point (dynamic gmin, true gmin and source stepping all failed) with gmin=1e-15. The static flip-flops of the switch are keeper loops with two stable states, and the continuation methods found no path to either. The out_buf decks therefore start the transient with uic, every node at zero and the supplies at their values, and measure nothing in the first nanosecond. The switch comes up in whatever state that start leaves, so a bench that needs a known start state must drive the controls into it (for example, park held until the reference side has taken over) before it measures.
