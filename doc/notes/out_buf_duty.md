# Duty cycle of out_buf at the spine

The first sizing of the spine driver gave 42.6% duty at the spine at tt from a 48.3% ring node at 6.0 GHz. The last stage had equal PMOS and NMOS fins, and the lvt PMOS is the weaker device, so every rise into the 100 fF spine came 6 ps late. One more PMOS unit in the last stage and a wider ring pair in the OAI22 pull-up centred tt at 50.1%, but ss_hot then gave 45.1%, because the PMOS loses more drive with heat and the gap grows with the stage delay. The last stage was made stronger (8 fins, m=8 PMOS and m=7 NMOS, fed by a 20-fin stage), the OAI22 ring pair went back to 3 fins, and the level converter NMOS went from 2 to 3 fins, which lowers its trip point toward the middle of the 0.55 V ring swing at ss_hot. The spine then shows 48.0% (ss_hot), 50.7% (tt) and 51.4% (ff_cold) at 6.0 GHz in the scratch decks with a transistor ring-node source (schematic).
