# Channel ladder: problems met

## Skin branches below the band

The first fit placed the skin poles at 0.2, 1.5, 10 and 60 GHz and fitted from 0.1 GHz. Computed from the fitted branches of the long channel, they added twice the external inductance at low frequency, which stretched the delay and raised the impedance well below 1 GHz. The lowest pole was moved to 0.5 GHz and the fit now starts at 0.3 GHz. The added inductance is 1.5 times the external one (long) and 2.5 times (short), which follows from the rac that the losses need, and the loss at 5 GHz holds its target.

## Incomplete K couplings

With mutual inductors only between the victim and each neighbour, ngspice printed "has an incomplete set of K couplings" for every section (148 warnings in the first tran.sp of the channel bench). The neighbours now couple to each other with a coefficient of kl squared, and the warnings are gone.

## Transient run time

The first transient deck (3 ns at a 0.25 ps step) took 43 s with ngspice's default sparse solver, and its log held 330 kB of initial node voltages. KLU cut it to 29 s. The step is now 0.5 ps and the deck sets `.options klu noinit`, which leaves a 0.08 % pulse error and a 2 kB log. A lane deck that includes the long channel and the strobe line should set KLU as well: the channels alone cost about 3 ms per time step (15 ns at a 1 ps step in 47 s).
