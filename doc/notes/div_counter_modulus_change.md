# Counter corrupted by a change of modulus

The first counter fed the Johnson feedback to every stage ahead of the entry point, so those stages held copies of the feedback. A model of the counter in every select pattern showed that a pattern that is not thermometer coded (t3 set while t2 is clear, as random retiming flops give at power-up or a partial capture gives when m changes at the div_i edge) leaves a stage ahead of the entry holding an older value. When the selects then changed, the ring took up a state with two transitions and divided by 4, 4, 2 for ever. Each bypassed stage now takes the same data as the stage before it, so it holds a copy of that stage for any pattern, and a change at any clock leaves a state with one transition. The same model found that an even-to-odd change met at the all-ones state gave one cycle of M + 1. The selects are therefore retimed on the rising edge of div_i, where stages 4 and 5 are both low.
