# Garbled preset plusarg

A preset given as +fine=abc made $value$plusargs return success with an unknown value. The range test on an unknown value is false, so the tracker loaded an unknown fine code and the bank nets went to the DAC's undefined level without any error. The top now stops with $fatal when the value is unknown or out of range, and track_cosim::deck refuses a preset that is not an integer in range before the deck is written.
