Mirror primitives
=================

.. This file is written by ``python3 -m inulay.primitives_doc`` from build/signoff/primitives/spec/values.csv;
   edit the generator, not this file.

The mirror cases of ``tests/cases/mirrors.toml`` are the lab's reference set in MOS form: the simple mirror,
the mirror with cascode output (M3 on M2 only, its gate on BIAS), the cascode mirror and the Widlar mirror
(a kit rhigh resistor R1 in M2's source), with the wide-swing cascode beside them. Each case is measured
by its own signoff bench ``m_NAME``, which runs ``python3 -m inulay.mirrors mirror_NAME`` on the netlist
extracted from the cell's layout. The bench feeds the case's input current into IN, holds OUT at half the
supply for the ratio and the output current, sweeps OUT from 0 V to the supply for the load line and
drives it with a small AC voltage for the output resistance. The wide-swing cascode's bias diode takes
the input current at BIAS. The cascode output's BIAS is held by an ideal source at the voltage of a unit
of M1 under a unit of M3, both at M1's unit current, so M2's drain sits at M1's own voltage.

The hand model is built from the schematic's .op: 1/gds for a simple mirror, ro2 + roc + (gmc + gmbc) roc
ro2 with the cascode on OUT (M3 or M4), R + ro2 + (gm2 + gmb2) ro2 R for the Widlar with R from the
voltage across R1 and its current, and the output node's drain junction, overlap (with the input's
Miller term where the input node drives M2) and extracted wiring for the 0.707 frequency. On an
extracted netlist the .op reads the schematic's devices marked pre_layout=0, as the extracted ones are,
so that the kit's estimate of overlap and fringe is not counted beside the wiring. The limits of the ratio,
output current, output resistance and compliance rows follow from the case's parameters and ngspice fits
of single units of the kit's devices and of R1 (inulay/mirror_fits.csv), with a margin of 2 (5% on the
Widlar's current); tests/cases/mirrors.toml gives how. A figure outside its limit fails its row in
signoff.

The figures below come from ``signoff run signoff/primitives.toml -j 2`` on commit 2e08085, after extraction, with one column for each
corner of ``signoff/primitives.limits.toml`` (tt at 3.3 V and 27 C, ss at 3.3 V and 27 C, ff at 3.3 V and 27 C).

mirror_simple_n_smallest: simple nmos, 3/3 um, 1:2, 1 uA
--------------------------------------------------------

Bench ``m_simple_n_smallest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 7.468
     - 3.394
     - 3.114
     - 3.705
   * - Output resistance (Mohm)
     - at least 8.479
     - 17.04
     - 17.36
     - 16.71
   * - Compliance (V)
     - at most 1.521
     - 1.32
     - 1.315
     - 1.325
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9931
     - 0.9931
     - 0.9935

mirror_simple_p_largest: simple pmos, 10/10 um, 16:16, 1 uA
-----------------------------------------------------------

Bench ``m_simple_p_largest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.4062
     - 0.1866
     - 0.1715
     - 0.2028
   * - Output resistance (Mohm)
     - at least 395.5
     - 789
     - 789.4
     - 788.5
   * - Compliance (V)
     - at most 0.22
     - 0.12
     - 0.12
     - 0.12
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9969
     - 0.9967
     - 0.9975

mirror_simple_n_offgrid: simple nmos, 7.335/4.125 um, 3:6, 1 uA
---------------------------------------------------------------

Bench ``m_simple_n_offgrid``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 7.241
     - 3.365
     - 3.145
     - 3.607
   * - Output resistance (Mohm)
     - at least 9.624
     - 19.22
     - 19.44
     - 19
   * - Compliance (V)
     - at most 1.409
     - 1.275
     - 1.27
     - 1.275
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9964
     - 0.9969
     - 0.9961

mirror_simple_p_odd: simple pmos, 5/5 um, 1:4, 1 uA
---------------------------------------------------

Bench ``m_simple_p_odd``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.4206
     - 0.1884
     - 0.1692
     - 0.2088
   * - Output resistance (Mohm)
     - at least 66.24
     - 130.8
     - 130.7
     - 130.8
   * - Compliance (V)
     - at most 0.43
     - 0.24
     - 0.245
     - 0.24
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9804
     - 0.9811
     - 0.9798

mirror_simple_p_ratio: simple pmos, 3.5/6.25 um, 2:6, 1 uA
----------------------------------------------------------

Bench ``m_simple_p_ratio``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.3784
     - 0.1699
     - 0.1529
     - 0.188
   * - Output resistance (Mohm)
     - at least 100.9
     - 199.4
     - 199.4
     - 199.5
   * - Compliance (V)
     - at most 0.41
     - 0.225
     - 0.225
     - 0.22
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9838
     - 0.9843
     - 0.9833

mirror_cascode_n_smallest: cascode nmos, 3/3 um, cascode 3/3 um, 1:2, 1 uA
--------------------------------------------------------------------------

Bench ``m_cascode_n_smallest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0003764
     - 0.0013
     - 0.002348
   * - Output resistance (Mohm)
     - at least 1258
     - 3215
     - 3273
     - 3138
   * - Compliance (V)
     - at most 1.173
     - 0.56
     - 0.595
     - 0.52
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9652
     - 0.9638
     - 0.9672

mirror_cascode_p_large: cascode pmos, 10/10 um, cascode 10/5 um, 4:4, 1 uA
--------------------------------------------------------------------------

Bench ``m_cascode_p_large``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 7.208e-06
     - 1.263e-05
     - 1.069e-06
   * - Output resistance (Mohm)
     - at least 716900
     - 1.986e+06
     - 1.979e+06
     - 1.973e+06
   * - Compliance (V)
     - at most 1.079
     - 0.15
     - 0.15
     - 0.15
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9837
     - 0.9843
     - 0.983
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9727
     - 0.9727
     - 0.9719

mirror_cascode_n_offgrid: cascode nmos, 6.105/8.335 um, cascode 4.995/3.005 um, 3:2, 1 uA
-----------------------------------------------------------------------------------------

Bench ``m_cascode_n_offgrid``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.001113
     - 0.0005513
     - 0.001777
   * - Output resistance (Mohm)
     - at least 12670
     - 3.275e+04
     - 3.377e+04
     - 3.154e+04
   * - Compliance (V)
     - at most 0.9863
     - 0.3
     - 0.32
     - 0.275
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9997
     - 0.9998
     - 0.9994
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9887
     - 0.9886
     - 0.9909

mirror_cascode_p_odd: cascode pmos, 4/4 um, cascode 3/3 um, 5:2, 1 uA
---------------------------------------------------------------------

Bench ``m_cascode_p_odd``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 1.964e-05
     - 3.492e-05
     - 2.718e-06
   * - Output resistance (Mohm)
     - at least 646000
     - 1.827e+06
     - 1.826e+06
     - 1.81e+06
   * - Compliance (V)
     - at most 1.086
     - 0.155
     - 0.155
     - 0.155
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9977
     - 0.9978
     - 0.9976
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.021
     - 1.02
     - 1.021

mirror_cascode_n_ratio: cascode nmos, 10/10 um, cascode 10/3 um, 2:8, 1 uA
--------------------------------------------------------------------------

Bench ``m_cascode_n_ratio``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0008628
     - 0.000442
     - 0.001361
   * - Output resistance (Mohm)
     - at least 2812
     - 7307
     - 7558
     - 7011
   * - Compliance (V)
     - at most 0.9809
     - 0.255
     - 0.275
     - 0.24
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9996
     - 0.9996
     - 0.9992
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9854
     - 0.985
     - 0.9857

mirror_wide_n_smallest: wide swing nmos, 3/3 um, cascode 3/3 um, 1:2, 1 uA
--------------------------------------------------------------------------

Bench ``m_wide_n_smallest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.06459
     - 0.7811
     - 0.7024
     - 0.8715
   * - Output resistance (Mohm)
     - at least 769.6
     - 76.24
     - 78.9
     - 73.57
   * - Compliance (V)
     - at most 0.6
     - 0.57
     - 0.555
     - 0.59
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.998
     - 0.998
     - 0.9979
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9611
     - 0.9603
     - 0.9649

mirror_wide_p_large: wide swing pmos, 10/10 um, cascode 10/10 um, 4:4, 1 uA
---------------------------------------------------------------------------

Bench ``m_wide_p_large``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0001278
     - 0.0001153
     - 0.0001415
   * - Output resistance (Mohm)
     - at least 441300
     - 1.124e+06
     - 1.122e+06
     - 1.125e+06
   * - Compliance (V)
     - at most 0.5472
     - 0.165
     - 0.165
     - 0.165
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9906
     - 0.9909
     - 0.9901
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9369
     - 0.9385
     - 0.9359

mirror_wide_n_offgrid: wide swing nmos, 9.345/3.335 um, cascode 9.345/3.335 um, 3:2, 1 uA
-----------------------------------------------------------------------------------------

Bench ``m_wide_n_offgrid``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.03474
     - 0.05932
     - 0.05399
     - 0.06544
   * - Output resistance (Mohm)
     - at least 4792
     - 3293
     - 3411
     - 3174
   * - Compliance (V)
     - at most 0.4063
     - 0.15
     - 0.15
     - 0.15
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9441
     - 0.9435
     - 0.9448
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.016
     - 1.018
     - 1.016

mirror_wide_p_odd: wide swing pmos, 10/4 um, cascode 10/4 um, 3:6, 1 uA
-----------------------------------------------------------------------

Bench ``m_wide_p_odd``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0005506
     - 0.0004899
     - 0.0006172
   * - Output resistance (Mohm)
     - at least 82960
     - 1.294e+05
     - 1.327e+05
     - 1.265e+05
   * - Compliance (V)
     - at most 0.4395
     - 0.15
     - 0.15
     - 0.15
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.998
     - 0.9981
     - 0.9978
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9505
     - 0.9532
     - 0.95

mirror_wide_n_ratio: wide swing nmos, 10/5 um, cascode 10/5 um, 2:4, 1 uA
-------------------------------------------------------------------------

Bench ``m_wide_n_ratio``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.0215
     - 0.412
     - 0.38
     - 0.4479
   * - Output resistance (Mohm)
     - at least 2514
     - 164.3
     - 167.2
     - 161.5
   * - Compliance (V)
     - at most 0.42
     - 0.205
     - 0.205
     - 0.205
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9895
     - 0.9895
     - 0.9895
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.8487
     - 0.8506
     - 0.8453

mirror_wide_n_biased: wide swing nmos, 5/5 um, cascode 10/3 um, 2:4, 2 uA
-------------------------------------------------------------------------

Bench ``m_wide_n_biased``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.02776
     - 0.01961
     - 0.0177
     - 0.0218
   * - Output resistance (Mohm)
     - at least 895.9
     - 1517
     - 1566
     - 1468
   * - Compliance (V)
     - at most 0.5915
     - 0.22
     - 0.225
     - 0.22
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.973
     - 0.9743
     - 0.9716
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9839
     - 0.9819
     - 0.9831

mirror_wide_n_strong: wide swing nmos, 4/4 um, cascode 10/3 um, 3:6, 5 uA
-------------------------------------------------------------------------

Bench ``m_wide_n_strong``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.02628
     - 0.01492
     - 0.01335
     - 0.01675
   * - Output resistance (Mohm)
     - at least 358.1
     - 817.4
     - 840.2
     - 794.7
   * - Compliance (V)
     - at most 0.7702
     - 0.305
     - 0.31
     - 0.3
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9966
     - 0.9971
     - 0.9961
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9664
     - 0.9656
     - 0.9651

mirror_cascode_output_n_smallest: cascode output nmos, 3/3 um, cascode 3/3 um, 1:2, 1 uA
----------------------------------------------------------------------------------------

Bench ``m_cascode_output_n_smallest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0003767
     - 0.0013
     - 0.002348
   * - Output resistance (Mohm)
     - at least 1258
     - 3215
     - 3273
     - 3138
   * - Compliance (V)
     - at most 1.173
     - 0.56
     - 0.595
     - 0.52
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.901
     - 0.9007
     - 0.9003

mirror_cascode_output_p_large: cascode output pmos, 10/10 um, cascode 10/5 um, 4:4, 1 uA
----------------------------------------------------------------------------------------

Bench ``m_cascode_output_p_large``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 4.55e-06
     - 1e-05
     - 1.602e-06
   * - Output resistance (Mohm)
     - at least 716900
     - 1.986e+06
     - 1.979e+06
     - 1.973e+06
   * - Compliance (V)
     - at most 1.079
     - 0.15
     - 0.15
     - 0.15
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9837
     - 0.9843
     - 0.983
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.062
     - 1.058
     - 1.063

mirror_cascode_output_n_offgrid: cascode output nmos, 6.105/8.335 um, cascode 4.995/3.005 um, 3:2, 1 uA
-------------------------------------------------------------------------------------------------------

Bench ``m_cascode_output_n_offgrid``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.001114
     - 0.0005525
     - 0.001778
   * - Output resistance (Mohm)
     - at least 12670
     - 3.275e+04
     - 3.377e+04
     - 3.154e+04
   * - Compliance (V)
     - at most 0.9863
     - 0.3
     - 0.32
     - 0.275
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9997
     - 0.9998
     - 0.9994
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.001
     - 1.002
     - 1.004

mirror_cascode_output_p_odd: cascode output pmos, 4/4 um, cascode 3/3 um, 5:2, 1 uA
-----------------------------------------------------------------------------------

Bench ``m_cascode_output_p_odd``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 1.865e-05
     - 3.389e-05
     - 1.696e-06
   * - Output resistance (Mohm)
     - at least 646000
     - 1.827e+06
     - 1.826e+06
     - 1.81e+06
   * - Compliance (V)
     - at most 1.086
     - 0.155
     - 0.155
     - 0.155
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9977
     - 0.9978
     - 0.9976
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.072
     - 1.07
     - 1.074

mirror_cascode_output_n_ratio: cascode output nmos, 10/10 um, cascode 10/3 um, 2:8, 1 uA
----------------------------------------------------------------------------------------

Bench ``m_cascode_output_n_ratio``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.01
     - 0.0008644
     - 0.0004438
     - 0.001363
   * - Output resistance (Mohm)
     - at least 2812
     - 7307
     - 7558
     - 7011
   * - Compliance (V)
     - at most 0.9809
     - 0.255
     - 0.275
     - 0.24
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9996
     - 0.9996
     - 0.9992
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.05
     - 1.048
     - 1.052

mirror_widlar_n_smallest: widlar nmos, 3/3 um, 1:2, 1 uA, R1 1 x 0.5/0.96 um
----------------------------------------------------------------------------

Bench ``m_widlar_n_smallest``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 1.787 to 1.98
     - 1.883
     - 1.881
     - 1.886
   * - Output resistance (Mohm)
     - at least 9.836
     - 19.96
     - 20.28
     - 19.64
   * - Compliance (V)
     - at most 1.499
     - 1.3
     - 1.295
     - 1.305
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9998
     - 0.9998
     - 0.9998
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9969
     - 0.9965
     - 0.9978

mirror_widlar_p_large: widlar pmos, 10/10 um, 16:16, 1 uA, R1 16 x 2/50 um
--------------------------------------------------------------------------

Bench ``m_widlar_p_large``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 0.1118 to 0.1244
     - 0.1181
     - 0.1185
     - 0.1177
   * - Output resistance (Mohm)
     - at least 8291
     - 2.178e+04
     - 2.174e+04
     - 2.177e+04
   * - Compliance (V)
     - at most 0.2573
     - 0.15
     - 0.15
     - 0.15
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9993
     - 0.9994
     - 0.9976
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.015
     - 1.016
     - 1.018

mirror_widlar_n_offgrid: widlar nmos, 7.335/4.125 um, 3:6, 1 uA, R1 3 x 0.715/12.345 um
---------------------------------------------------------------------------------------

Bench ``m_widlar_n_offgrid``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 0.5401 to 0.6016
     - 0.5707
     - 0.5729
     - 0.5685
   * - Output resistance (Mohm)
     - at least 70.36
     - 164.4
     - 164.3
     - 164.5
   * - Compliance (V)
     - at most 1.038
     - 0.8
     - 0.8
     - 0.8
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9963
     - 0.9963
     - 0.9963
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.02
     - 1.019
     - 1.02

mirror_widlar_p_odd: widlar pmos, 5/5 um, 1:4, 0.5 uA, R1 5 x 0.5/20 um
-----------------------------------------------------------------------

Bench ``m_widlar_p_odd``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 0.2904 to 0.3256
     - 0.3078
     - 0.3101
     - 0.3057
   * - Output resistance (Mohm)
     - at least 2093
     - 5502
     - 5460
     - 5540
   * - Compliance (V)
     - at most 0.3309
     - 0.2
     - 0.2
     - 0.195
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.029
     - 1.028
     - 1.029

mirror_widlar_n_ratio: widlar nmos, 10/3 um, 2:16, 0.1 uA, R1 4 x 0.5/17 um
---------------------------------------------------------------------------

Bench ``m_widlar_n_ratio``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Output current (uA)
     - 0.1741 to 0.1925
     - 0.1833
     - 0.1833
     - 0.1833
   * - Output resistance (Mohm)
     - at least 165.2
     - 390.4
     - 392.3
     - 388.5
   * - Compliance (V)
     - at most 1.162
     - 0.94
     - 0.935
     - 0.94
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9966
     - 0.9966
     - 0.9966
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.049
     - 1.049
     - 1.049
