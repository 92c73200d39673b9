Mirror primitives
=================

.. This file is written by ``python3 -m inulay.primitives_doc`` from build/signoff/primitives/spec/values.csv;
   edit the generator, not this file.

Every mirror case of ``tests/cases/mirrors.toml`` is measured by ``python3 -m inulay.mirrors``, which
``signoff run signoff/primitives.toml`` calls at tt, ss and ff on the netlist extracted from each cell's
layout. The bench feeds the case's input current into IN, holds OUT at 1.65 V for the ratio, sweeps OUT
from 0 V to 3.3 V for the load line and drives it with a small AC voltage for the output resistance. The
hand model is built from the schematic's .op: 1/gds for a simple mirror, ro2 + ro4 + (gm4 + gmb4) ro4 ro2
for the cascodes, and the output node's drain junction, overlap (with the input's Miller term where the
input node drives M2) and extracted wiring for the 0.707 frequency. On an extracted netlist the .op reads
the schematic's devices marked pre_layout=0, as the extracted ones are, so that the kit's estimate of
overlap and fringe is not counted beside the wiring. The limits of the first three rows follow from the
parameters alone; tests/cases/mirrors.toml gives how.

mirror_simple_n_smallest: simple nmos, 3/3 um, 1:2, 1 uA
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 27.5
     - 3.394
     - 3.114
     - 3.705
   * - Output resistance (Mohm)
     - at least 3
     - 17.04
     - 17.36
     - 16.71
   * - Compliance (V)
     - at most 1.59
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

mirror_simple_p_largest: simple pmos, 30/10 um, 16:16, 1 uA
-----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 8.25
     - 0.2039
     - 0.1879
     - 0.2211
   * - Output resistance (Mohm)
     - at least 20
     - 784.7
     - 785.2
     - 783.9
   * - Compliance (V)
     - at most 1.45
     - 0.11
     - 0.11
     - 0.11
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 1
     - 1
     - 1
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.998
     - 0.9984
     - 0.9973

mirror_simple_n_offgrid: simple nmos, 7.335/4.125 um, 3:6, 1 uA
---------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 20
     - 3.365
     - 3.145
     - 3.607
   * - Output resistance (Mohm)
     - at least 4.125
     - 19.22
     - 19.44
     - 19
   * - Compliance (V)
     - at most 1.567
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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 16.5
     - 0.1884
     - 0.1692
     - 0.2088
   * - Output resistance (Mohm)
     - at least 2.5
     - 130.8
     - 130.7
     - 130.8
   * - Compliance (V)
     - at most 1.55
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

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 13.2
     - 0.1699
     - 0.1529
     - 0.188
   * - Output resistance (Mohm)
     - at least 4.167
     - 199.4
     - 199.4
     - 199.5
   * - Compliance (V)
     - at most 1.525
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

mirror_cascode_n_smallest: cascode nmos, 3/3 um, 1:2, 1 uA
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 2.75
     - 0.0003764
     - 0.0013
     - 0.002348
   * - Output resistance (Mohm)
     - at least 30
     - 3215
     - 3273
     - 3138
   * - Compliance (V)
     - at most 1.3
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

mirror_cascode_p_large: cascode pmos, 20/10 um, 4:4, 1 uA
---------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.825
     - 1.652e-06
     - 6.632e-06
     - 4.063e-06
   * - Output resistance (Mohm)
     - at least 200
     - 2.369e+06
     - 2.389e+06
     - 2.328e+06
   * - Compliance (V)
     - at most 1.3
     - 0.13
     - 0.13
     - 0.13
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9613
     - 0.9624
     - 0.9601
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9945
     - 0.9943
     - 0.9963

mirror_cascode_n_offgrid: cascode nmos, 6.105/8.335 um, 3:2, 1 uA
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.9898
     - 0.001113
     - 0.0005513
     - 0.001777
   * - Output resistance (Mohm)
     - at least 250.1
     - 3.275e+04
     - 3.377e+04
     - 3.154e+04
   * - Compliance (V)
     - at most 1.3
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

mirror_cascode_p_odd: cascode pmos, 4/4 um, 5:2, 1 uA
-----------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 2.062
     - 1.964e-05
     - 3.492e-05
     - 2.718e-06
   * - Output resistance (Mohm)
     - at least 200
     - 1.827e+06
     - 1.826e+06
     - 1.81e+06
   * - Compliance (V)
     - at most 1.3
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

mirror_cascode_n_ratio: cascode nmos, 10/10 um, 2:8, 1 uA
---------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.825
     - 0.0008628
     - 0.000442
     - 0.001361
   * - Output resistance (Mohm)
     - at least 50
     - 7307
     - 7558
     - 7011
   * - Compliance (V)
     - at most 1.3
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

mirror_wide_n_smallest: wide-swing nmos, 3/3 um, 1:2, 1 uA
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 2.75
     - 0.7811
     - 0.7024
     - 0.8715
   * - Output resistance (Mohm)
     - at least 30
     - 76.24
     - 78.9
     - 73.57
   * - Compliance (V)
     - at most 1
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

mirror_wide_p_large: wide-swing pmos, 30/10 um, 4:4, 1 uA
---------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 0.825
     - 0.0001283
     - 0.0001158
     - 0.0001422
   * - Output resistance (Mohm)
     - at least 200
     - 1.209e+06
     - 1.22e+06
     - 1.193e+06
   * - Compliance (V)
     - at most 1
     - 0.13
     - 0.13
     - 0.13
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9683
     - 0.9692
     - 0.9631
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9751
     - 0.9759
     - 0.9778

mirror_wide_n_offgrid: wide-swing nmos, 12.345/3.335 um, 3:2, 1 uA
------------------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 2.474
     - 0.06554
     - 0.06011
     - 0.07169
   * - Output resistance (Mohm)
     - at least 100
     - 2957
     - 3046
     - 2868
   * - Compliance (V)
     - at most 1
     - 0.145
     - 0.145
     - 0.145
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9424
     - 0.9417
     - 0.9431
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 1.016
     - 1.019
     - 1.016

mirror_wide_p_odd: wide-swing pmos, 12/4 um, 3:6, 1 uA
------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 2.062
     - 0.0006804
     - 0.0006007
     - 0.0007707
   * - Output resistance (Mohm)
     - at least 40
     - 1.056e+05
     - 1.095e+05
     - 1.022e+05
   * - Compliance (V)
     - at most 1
     - 0.145
     - 0.15
     - 0.145
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.998
     - 0.998
     - 0.9977
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.9524
     - 0.9529
     - 0.9497

mirror_wide_n_ratio: wide-swing nmos, 16/5 um, 2:4, 1 uA
--------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Ratio error (%)
     - at most 1.65
     - 0.4489
     - 0.418
     - 0.4832
   * - Output resistance (Mohm)
     - at least 50
     - 151
     - 152.8
     - 149.3
   * - Compliance (V)
     - at most 1
     - 0.19
     - 0.19
     - 0.19
   * - Output resistance over the hand model
     - 0.6 to 1.6
     - 0.9883
     - 0.9883
     - 0.9882
   * - 0.707 frequency over the hand model
     - 0.6 to 1.6
     - 0.8557
     - 0.8579
     - 0.8524
