# Loop deck operating point singular

With the transistor ring in the loop deck, the operating point stopped on "singular matrix" at the thermal node of a ring stage device, because the ring's latches have no unique DC solution. The loop and search decks now start from a kicked state with uic (p0, n1, p2 and vring at 0.5 V, the other ring nodes at 0 V, every code line at its level), as the oscillator bench does. The run before the first pulse and the closed loop start from the same state, so the predicted phase at the first pulse holds.
