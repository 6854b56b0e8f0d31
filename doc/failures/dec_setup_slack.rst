Setup slack from DEC at the slow corner
=======================================

The first routed cal_ctrl missed setup at the slow corner (1.08 V, 125 C,
5% derate) by 0.316 ns on 17 endpoints, all from DEC into the trim, code_a
and code_b registers. DEC is budgeted 4.0 ns after the falling edge, so it
reaches the port 9.0 ns after the rising edge that launched the cycle, and
0.92 ns remain for the logic behind it.

Cause
-----

The bit decision took DEC as the third vote of the majority of three, and
the result passed through the bit update and the register's enable mux:
six cell levels after the port, 1.24 ns at the slow corner.

Fix
---

- The next value of each register that DEC decides is formed for both
  decisions from the two stored votes, and DEC selects between them in the
  last gate (``rtl/cal_ctrl_select.sv``). Written inline with keep
  attributes on the two candidates, the first repair still missed by
  0.115 ns, because synthesis folded DEC back into the deeper logic.
- The select is a module of its own with a keep_hierarchy attribute, which
  the flow keeps through synthesis. The path is now the port buffer, one
  fanout buffer and a mux2: setup slack 0.136 ns at the slow corner and
  0.523 ns at the fast one (doc/flow.rst).

The restructured RTL was proven equal to the first cut with Yosys
(``equiv_make``, ``equiv_simple -seq 4`` and ``equiv_induct -seq 4`` over
the registers and outputs: 58 of 58 proven), and the logic bench and the
d_cosim tests pass on it. A first inline version failed the logic bench
with 312 failures in Icarus, because a function in a continuous assignment
read the state registers without taking them as arguments, so Icarus never
evaluated it again; the function now takes them as arguments.
