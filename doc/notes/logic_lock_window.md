# Lock window dropped true lock

Two rules of the lock window read true lock as a slip in the logic
testbench.

A quadrant edge of the divided clock that sits on the sampling edge in
true lock can change fd_beat once, and the first detector asked for no
change at all, so lock dropped in the case with div_i placed on the
reference edge. One change per window is now allowed, because an ordered
rotation changes fd_beat at every half turn.

After a ratio change the window compared the last bb_pol sample of an
edge without a pulse with the first pulsed one and saw a false slip. The
detector is now held in restart for four edges after injection resumes,
not three, which clears the synchroniser.
