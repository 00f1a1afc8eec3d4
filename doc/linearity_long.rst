Long code-density run
---------------------

The linearity rows take 20,000 hits a code, so their DNL and INL sit at the
counting floor (about 0.7% and 9% LSB rms). To look below that floor,
`make linearity_long` runs the model's code density again on the mismatch
draw with the largest DNL of a run, from that draw's own model parameters
(the phase boundaries, latch apertures, metastable window and jitter
estimate that dll_mismatch measured). It runs twice:

- 1,000,000 hits a code over the full range, with DNL and INL over codes
  1 to 1022 as in the linearity rows.
- As the reference paper measured its TDCs ("High fill-factor 60x1 SPAD
  array with 60 sub-nanosecond integrated TDCs", section III.B, TDC
  performance): about 70,000 hits a code, with the first and last 10 ns of
  the range left out, which keeps codes 40 to 983.

In both, DNL is each kept code's count over their mean, less one, and INL
is its running sum from the first kept code. Both runs start the model's
fixed-seed generator afresh, so the hits of the shorter run are the first
of the longer one's.

We ran it on two dll_mismatch draws at ss of our own (`signoff sim` with
two samples, extracted core, design of commit 97347f5), not on the 20 draws
of a sign-off run. The worse draw, by DNL at 20,000 hits a code, gave 0.71%
DNL and 9.2% INL rms there.

.. list-table::
   :header-rows: 1

   * - Run
     - Hits a code
     - Codes kept
     - DNL rms
     - DNL worst
     - INL rms
     - INL worst
     - Processor time
   * - Long
     - 1,000,000
     - 1 to 1022
     - 0.12%
     - +0.37%
     - 0.95%
     - -2.79%
     - 499 s
   * - As the reference paper
     - 70,000
     - 40 to 983
     - 0.38%
     - +1.24%
     - 3.83%
     - -7.98%
     - 36 s

Both DNL figures lie close to the counting floor of one over the square
root of the hits (0.10% and 0.38%). Taking the floor out of the long run in
quadrature leaves about 0.07% LSB rms for the pattern that the line keeps
after the sliding scale. INL carries the counting noise of every code
before it, so it too falls with the square root of the hits. The paper
reports 5.3% DNL and 30.2% INL rms, averaged over its 60 pixels.

.. figure:: linearity_long.png

   DNL and INL of the worse of the two draws at ss at 1,000,000 hits a
   code (model on the draw's extracted phases).
