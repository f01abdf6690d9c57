Model sweep
===========

The real-number model (model/hulref.sv) is fitted at each corner of the specification by the
model bench, from static-phase simulations of the whole circuit and of the buffer with its
range divider. The same run then drives the fitted model in Icarus over every trim code,
-40 to 85 C in 5 C steps and at 27 C, 3.0, 3.3 and 3.6 V and both ranges, which is
5184 points a corner. Icarus takes about three seconds for them, where the transistors
would need 10368 operating points.

Every figure below is the model's chopped VREF, the mean of the two static phases plus the
chopped residual, as a tester would read it. Untrimmed is code 16. Trimmed is the code that
hulref.trim gives for the model's reading at 27 C, 3.3 V, code 16 in the 1.2 V range, and
that code serves both ranges, as in the product. Spread is the lowest and highest error
against 1.2 V or 2.4 V over temperature and supply, and the coefficient is the box method's
at 3.3 V.

The tables and doc/model_sweep.csv were written by ``make model-sweep``, which runs
``signoff run sweeps/model_sweep.toml`` and then ``python3 -m hulref.model_sweep``. The
transistor side is the extracted hulref_core (capacitance only) with the other leaves as
schematics, without mismatch. The CSV holds code 16 and the trimmed code at every corner,
range, supply and temperature. The records of every code stay in each run's folder under
build/signoff/model_sweep.

Spread after trim
-----------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 10 20 20 12

   * - corner
     - range
     - reading
     - code
     - untrimmed
     - trimmed
     - TC trimmed
   * - tt
     - 1.2 V
     - 1.20044 V
     - 15
     - -0.164 to +0.040 %
     - -0.218 to -0.030 %
     - 14.5 ppm/C
   * - tt
     - 2.4 V
     - 1.20044 V
     - 15
     - -0.167 to +0.037 %
     - -0.221 to -0.033 %
     - 14.5 ppm/C
   * - slow_cold
     - 1.2 V
     - 1.19934 V
     - 17
     - -0.301 to -0.037 %
     - -0.216 to +0.029 %
     - 19.2 ppm/C
   * - slow_cold
     - 2.4 V
     - 1.19934 V
     - 17
     - -0.305 to -0.041 %
     - -0.220 to +0.025 %
     - 19.2 ppm/C
   * - fast_hot
     - 1.2 V
     - 1.20253 V
     - 13
     - -0.109 to +0.256 %
     - -0.271 to +0.021 %
     - 22.7 ppm/C
   * - fast_hot
     - 2.4 V
     - 1.20253 V
     - 13
     - -0.112 to +0.253 %
     - -0.275 to +0.017 %
     - 22.7 ppm/C

Fitted parameters
-----------------

The model bench prints these at each corner. VBE1 and dVBE follow
V(T) = c0 + c1 x + c2 x ln(x) with x = T / 300.15 K through -40, 27 and 85 C, and each run
folder's model_fit.json holds the coefficients. The last three lines compare the model with
the whole circuit, static phases averaged, at -40, 27 and 85 C, 3.0 and 3.6 V, codes 0, 16
and 31. Their limits are 2 mV in the 1.2 V range and 4 mV in the 2.4 V range.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - VBE1 at 27 C (V)
     - 0.76858
     - 0.76916
     - 0.76827
   * - dVBE at 27 C (mV)
     - 58.03
     - 57.8
     - 58.35
   * - RPTAT / R3 at code 16
     - 7.4425
     - 7.4417
     - 7.4427
   * - RPTAT / R3 step per code
     - 0.01461
     - 0.01467
     - 0.01458
   * - k_vdd (mV/V)
     - 0.128
     - 0.11
     - 0.166
   * - k_range, 1.2 V range
     - 0.99998
     - 0.999964
     - 0.999978
   * - k_range, 2.4 V range
     - 1.9999
     - 1.99988
     - 1.99988
   * - Vos_buffer, 1.2 V range (mV)
     - 0.0509
     - 0.08
     - 0.0559
   * - Vos_buffer, 2.4 V range (mV)
     - 0.0495
     - 0.0591
     - 0.0584
   * - model against transistors, 1.2 V range (mV)
     - 1.02
     - 0.807
     - 1.53
   * - model against transistors, 2.4 V range (mV)
     - 2.07
     - 1.63
     - 3.09
   * - the same at -10 and 55 C, 3.3 V, code 16 (mV)
     - 0.0983
     - 0.0751
     - 0.126
   * - largest difference at
     - 85 C, 3.0 V, code 31, 2.4 V
     - 85 C, 3.0 V, code 31, 2.4 V
     - 85 C, 3.0 V, code 31, 2.4 V

At every corner the largest difference is at 85 C and 3.0 V. The circuit's VREF moves with
the supply by 1.5 to 2.7 mV/V at 85 C (code 16, 1.2 V range), against
0.12 to 0.16 mV/V at 27 C, where k_vdd is fitted, and the model keeps
one k_vdd at every temperature.
