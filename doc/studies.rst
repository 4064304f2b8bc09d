Studies
=======

The leakage bench is built and described in ``doc/studies/leakage.rst``. Mutual information, the mismatch study and the synthesis study are not built yet and stand in ``signoff/pending``. This note holds the rules that the studies must keep, so that they are written in before the code.

Synthesis study, post-route validity check
------------------------------------------

The check reads the routed block's SPEF into OpenSTA and shows that every X_V reaches its gates at least 20 ps after the later of X_T and X_F.

- It runs at every corner that has Liberty (tt and ss in the first release, ff when its Liberty comes), not only at ss. The margin is a difference of gate delays, so it shrinks where the gates are faster.
- It fails any net whose load is above its driver's ``max_capacitance``, because vmargin was simulated only up to that load. Buffers and resizing are barred in the block, so such a net is a finding, not something the flow repairs.
- Its tests include a net just past each limit: a margin of 19.9 ps and a load just above ``max_capacitance``.
