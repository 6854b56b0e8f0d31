Supply rejection at the end codes
=================================

The supply-rejection bench (benches/psrr.sp) puts a VDD ripple on the chain
alone, with TAP and REF quiet through 25 ohm, and refers the differential
output to the input through the gain from TAP at the same frequency. The
project row asks for 40 dB at 100 MHz and 1 GHz at codes 0, 32 and 63 over
10 mismatch samples at each corner, in both modes. It is not met.

Before the reference copy of the T-switch had drivers of its own, its gates
sat on the rails while the tap side's came from kit cells. G1 - G2 then
carried 2.8% of the ripple at 1 GHz (tt, code 32, no mismatch) and the chain
read 25.6 dB at worst (tt, code 63, 1 GHz, 10 samples). With a kit inverter
and buffer on the copy's gates, G1 - G2 falls to 0.03% of the ripple and
code 32 reads 51.3 dB at 1 GHz without mismatch, but the end codes stay near
29.5 dB (tt, no mismatch) and 25.9 dB at worst over the samples (ss_cold,
code 63, 1 GHz).

Cause: the ripple reaches S1 and S2 as common mode, and the trim current
turns part of it differential. We read the nodes in a scratch copy of the
bench at tt without mismatch:

.. list-table::
   :header-rows: 1

   * - Code, frequency
     - S1 and S2, share of the ripple
     - S1 - S2, share of the ripple
     - VBP - VDD, share of the ripple
   * - 0, 100 MHz
     - 17.3%, 18.6%
     - 1.31%
     - 12.3%
   * - 0, 1 GHz
     - 22.6%, 24.9%
     - 2.30%
     - 11.4%
   * - 32, 1 GHz
     - 23.6%, 23.8%
     - 0.23%
     - 11.4%

- VBP follows VDD through the 10 um cap_cmim of the self-bias only to
  within 12%, so the current sources M3 and M4 carry the rest as a current
  ripple. Their drain junctions and overlap to the n-well on VDD add a
  ripple current that grows with frequency.
- The two followers see that current through 1/gm1 and 1/gm2. At code 0
  all 63 steering units feed S2 and none S1, and at code 63 the reverse,
  so gm1 and gm2 differ by about 15% and 7 to 10% of the common mode
  appears between S1 and S2. At code 32 the branches are balanced and only
  mismatch is left, 39.1 to 40.1 dB over the samples at 1 GHz.

Scratch runs that locate the path, none of them kept:

- An ideal 10 pF from VBP to VDD lifts code 0 from 34.2 to 41.4 dB at
  100 MHz and leaves 1 GHz at 28.9 dB. A 2 pF cap_cmim gives 37.5 dB at
  100 MHz.
- The DAC on a quiet supply of its own reads 15 dB, since its units' gates
  then swing against VBP. Its n-wells alone on a quiet node read 24.3 dB,
  through the units' body effect.
- The DAC's driver cells on a quiet supply move 1 GHz from 29.5 to 30.0 dB.

A repair must cut the common-mode ripple at S1 and S2 to under about 9% at
1 GHz, or keep the trim from unbalancing gm1 and gm2. Both are changes to
the drawn sense pair, self-bias or DAC (for example current sources that
hold their current against VDD at 1 GHz, or a trim that moves the gates
rather than the branch currents), and the rows stand in signoff/pending
until then. The input switches' own share is judged by the row psrr_gates,
which the symmetric drive meets and the planted fault ref_gates_rails fails.
