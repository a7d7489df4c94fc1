..
   ---------------------------------------------------------------------
   resolution.rst    Hand estimate of the resolution of puf_sa
   ---------------------------------------------------------------------

================================
puf_sa resolution, hand estimate
================================

-------------------------------------------------------------------------------
1 Estimate
-------------------------------------------------------------------------------

A cell is read right when the difference that its two oxides build between
BL and BLB during the integration exceeds the input-referred offset of the
comparator. With the broken oxide giving I_b, the leakiest unbroken oxide
giving I_l, a bitline capacitance C_bl and an integration time t_integ, the
least current that the broken oxide must give is

::

    I_res = V_os * C_bl / t_integ + I_l

where V_os is the bound of the offset over the mismatch samples, the
magnitude of the mean plus 3 sigma. The estimate takes both currents at a bitline of 0 V and holds them
constant over the integration. It then turns I_res into the I0 of the broken
oxide through the cell model of mild-latch architecture, Section 1.2.

::

    I0_res = I_res / (exp(c * (VDD - Vref)) - exp(-c * Vref))

with c = 6.8 /V and Vref = 0.9 V for the broken oxide, the row at the supply
of the corner and the bitline at 0 V.

-------------------------------------------------------------------------------
2 Inputs
-------------------------------------------------------------------------------

The inputs at each corner are given in the table below. The offset figures
come from the offset_sigma and offset_3sigma rows of the sign-off run of
.ci/run on project commit 91cf794 (puf_sa compact layout and sizing,
Section 4.1), 40 samples of the offset bench on the extracted netlist. The
sign-off run that ``make`` made at project commit f9f6552 gives the same
figures. The bitline capacitance is the 16 fF of the sixteen cells of the
array bench and 1 fF for the sense amplifier input, the 17 fF a bitline that
the architecture gives for the offset and decision benches (mild-latch
architecture, Section 3.2). The integration time is that of the read cycle
(mild-latch architecture, Section 1.4).

.. list-table:: Inputs of the estimate
   :header-rows: 1
   :widths: 46 18 18 18

   * - Quantity
     - tt
     - ss
     - Unit
   * - supply on the selected row
     - 1.80
     - 1.60
     - V
   * - offset sigma over 40 samples
     - 5.80
     - 6.04
     - mV
   * - offset mean over 40 samples
     - 1.63
     - 1.69
     - mV
   * - V_os, offset mean + 3 sigma
     - 19.01
     - 19.81
     - mV
   * - C_bl
     - 17
     - 17
     - fF
   * - t_integ
     - 20
     - 20
     - ns
   * - broken-oxide current per nA of I0
     - 454.9
     - 116.7
     - nA
   * - I_l, leakiest unbroken oxide (7.5 nA)
     - 15.40
     - 12.05
     - nA

The offset without mismatch is one half step of the bisection, 0.625 mV, at
both corners, so almost all of the 40-sample mean is the mean of the
mismatch draws.

-------------------------------------------------------------------------------
3 Result
-------------------------------------------------------------------------------

The steps of the estimate are given in the table below.

.. list-table:: Hand estimate of the resolution
   :header-rows: 1
   :widths: 46 18 18 18

   * - Step
     - tt
     - ss
     - Unit
   * - V_os * C_bl / t_integ
     - 16.16
     - 16.84
     - nA
   * - I_res, with I_l added
     - 31.56
     - 28.89
     - nA
   * - I0_res
     - 0.069
     - 0.247
     - nA

The leakage of the unbroken oxide is about half of I_res at both corners, so
the estimate is only half as sensitive to the offset and the capacitance as
the first term suggests. The ss corner needs 3.6 times the I0 of tt because
the broken oxide gives 3.9 times less current at 1.60 V than at 1.80 V.

-------------------------------------------------------------------------------
4 Comparison with the bench
-------------------------------------------------------------------------------

The bench figure is the worst resolution_na over the 40 samples of the
resolution bench at each corner, from the run of signoff/resolution.toml
that the resolution report names (puf_sa resolution, Section 3). The
comparison is given in the table below.

.. list-table:: Hand estimate against the bench
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss
     - Unit
   * - hand estimate, I0_res
     - 0.069
     - 0.247
     - nA
   * - bench, worst of 40 samples
     - 0.0850
     - 0.3115
     - nA
   * - bench over hand
     - 1.22
     - 1.26
     -

The bench lies 22% above the estimate at tt and 26% above it at ss. Both
ratios are well inside a factor of 2, so an error of that size in the bench,
in its bitline capacitance or in the cell currents would stand out against
this estimate.

The worst sample of both corners is sample 15, whose offset at 0.04 V common
mode is +15.6 mV at tt and at ss, the largest of the 40, in the sign-off run
that ``make`` made at project commit f9f6552. The two benches hold the same
devices under the same seed, and over the 40 samples at tt the difference
between the BL and BLB figures of a sample correlates with its offset by
0.99, so they draw the same mismatch. The estimate with 15.6 mV in place of
V_os gives 0.063 nA at tt and 0.217 nA at ss, and the bench reads that sample
1.35 and 1.44 times higher.

-------------------------------------------------------------------------------
5 What the estimate leaves out
-------------------------------------------------------------------------------

The bitline carries more than 17 fF during the integration. The hard-cell
differences of the array bench, 160.1 mV to 160.6 mV at tt and 57.9 mV at ss
(puf_sa array read, Section 6), are what the integration of the cell model
gives for 27.3 fF at tt and 26.4 fF at ss. The gate of the input pair, the
wiring and the reset device make up the load beyond the 16 fF of the cells.
With 27 fF the estimate gives 0.090 nA at tt and 0.332 nA at ss from V_os,
6% and 7% above the bench. From the offset of sample 15 it gives 0.080 nA
and 0.284 nA, and the bench reads that sample 1.06 and 1.10 times higher.

The input_cap bench gives 16.46 fF at BL with RST and SAE low at tt
(datasheet of puf_sa, Section 2), so a bitline of the array carries about
32 fF before the kick of the tail. With 32 fF the estimate rises to about
1.18 times the bench at tt and 1.20 times at ss, still well within a factor
of 2.

The estimate also leaves out three effects that the bench holds.

* When RST falls, and then as TAIL drifts down during the integration, both
  bitlines are pulled 30 mV to 36 mV below ground at both corners. There the
  broken oxide gives 20% to 28% more current than at 0 V, and the unbroken
  oxide about 3% more.
* The held bit shifts the decision. Without mismatch the bench needs 0.026 nA
  at tt and 0.075 nA at ss with the wrong bit held, and 0.031 nA and 0.096 nA
  with the right bit held (puf_sa resolution, Section 4.2). The offset bench
  cannot resolve that shift in its 1.25 mV steps.
* The offset bench measures at 0.04 V and 0.2 V common mode through 17 fF
  bitlines, while the cells leave both bitlines near -30 mV.
