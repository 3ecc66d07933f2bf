# Counter selects drifting at the slow, hot corner

The first counter retimed its modulus selects in TSPC stages of rvt devices clocked by div_i. At ss_hot with a 2.85 GHz ring and M = 12, div_i idles low for 4.2 ns, and the floating select nodes, which should sit at 0 or 0.665 V, were seen anywhere between 0.25 and 0.78 V. A select at mid-rail makes an entry mux pass a mix of both its inputs. The four modulus stages are now static master-slave flip-flops with clocked keepers, clocked by div_i with p3 as its complement, and they give both polarities, so the three select inverters went away. In the same run the selects then stayed within 70 mV of the rails. Only the Johnson stages, whose clock never idles longer than half a 1.4 GHz cycle, stay dynamic.

That run also divided by 2, 5, 5 in both versions. Its bench released rst_n after 2 ns, under three counter clocks at 1.4 GHz, so the ring kept a state with three transitions from its start. The bench now holds rst_n for sixteen ring cycles, and the counter needs at least twelve (six counter clocks).
