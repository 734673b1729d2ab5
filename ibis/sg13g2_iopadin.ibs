[IBIS Ver]       6.0
[File Name]      sg13g2_iopadin.ibs
[File Rev]       0.1
[Source]         koibis: ngspice runs of the IHP SG13G2 kit netlist (sg13g2_io.spi)
[Notes]          sg13g2_IOPadIn (Input) by the variant gate-aware: as full-vt in its native tables, with an [External
                   Model] (Language SPICE, ngspice's dialect) of the gate drivers and the output stage as tables, whose
                   gates move with the pad; a pad without a driver is made as by full-partition.
                 Variant: gate-aware
                 Corners: typ typ_1p2V_3p3V_25C 3.300000e+00 V 2.500000e+01 C, min slow_1p08V_3p0V_125C 3.000000e+00 V
                   1.250000e+02 C, max fast_1p32V_3p6V_m40C 3.600000e+00 V -4.000000e+01 C
                 Command: koibis build; koibis release (make study)
[Disclaimer]     A study model: see the koibis README for its measured errors.
[Component]      sg13g2_IOPadIn
[Manufacturer]   IHP SG13G2 open kit, characterised by koibis
[Package]
| variable       typ            min            max
R_pkg            0.000000e+00   NA             NA
L_pkg            0.000000e+00   NA             NA
C_pkg            0.000000e+00   NA             NA
[Pin]  signal_name  model_name     R_pin  L_pin  C_pin
pad    pad          sg13g2_IOPadIn
iovdd  iovdd        POWER
iovss  iovss        GND
[Model]          sg13g2_IOPadIn
Model_type       Input
Polarity         Non-Inverting
Vinl = 5.880437e-01
Vinh = 5.896898e-01
| variable       typ            min            max
C_comp           1.060042e-13   1.018326e-13   1.102975e-13
[C Comp Corner]
| variable       typ            min            max
C_comp           1.060042e-13   1.102975e-13   1.018326e-13
[Model Spec]
| variable       typ            min            max
Vinl             5.880437e-01   5.600059e-01   6.128005e-01
Vinh             5.896898e-01   5.613452e-01   6.147894e-01
[Temperature Range]   2.500000e+01   1.250000e+02   -4.000000e+01
[Voltage Range]       3.300000e+00   3.000000e+00   3.600000e+00
[GND Clamp]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    -1.129738e-03  -1.171195e-03  -1.105418e-03
-3.500000e+00    -1.087950e-03  -1.129376e-03  -1.063235e-03
-3.400000e+00    -1.045648e-03  -1.087850e-03  -1.021357e-03
-3.300000e+00    -1.004441e-03  -1.046620e-03  -9.796462e-04
-3.200000e+00    -9.627859e-04  -1.005197e-03  -9.377937e-04
-3.100000e+00    -9.211419e-04  -9.638099e-04  -8.959650e-04
-3.000000e+00    -8.795385e-04  -9.224725e-04  -8.541707e-04
-2.900000e+00    -8.379805e-04  -8.811894e-04  -8.124147e-04
-2.800000e+00    -7.964723e-04  -8.399654e-04  -7.707007e-04
-2.700000e+00    -7.550190e-04  -7.988060e-04  -7.290331e-04
-2.600000e+00    -7.136262e-04  -7.577175e-04  -6.874169e-04
-2.500000e+00    -6.723006e-04  -7.167071e-04  -6.458582e-04
-2.400000e+00    -6.310500e-04  -6.757832e-04  -6.043641e-04
-2.300000e+00    -5.898838e-04  -6.349556e-04  -5.629429e-04
-2.200000e+00    -5.488130e-04  -5.942358e-04  -5.216050e-04
-2.100000e+00    -5.078510e-04  -5.536374e-04  -4.803627e-04
-2.000000e+00    -4.670142e-04  -5.131768e-04  -4.392317e-04
-1.900000e+00    -4.263229e-04  -4.728740e-04  -3.982315e-04
-1.800000e+00    -3.858027e-04  -4.327534e-04  -3.573871e-04
-1.700000e+00    -3.454865e-04  -3.928453e-04  -3.167314e-04
-1.600000e+00    -3.054172e-04  -3.531883e-04  -2.763089e-04
-1.500000e+00    -2.656527e-04  -3.138321e-04  -2.361812e-04
-1.400000e+00    -2.265149e-04  -2.748420e-04  -1.966863e-04
-1.300000e+00    -1.877183e-04  -2.365871e-04  -1.575633e-04
-1.200000e+00    -1.496430e-04  -1.987157e-04  -1.192491e-04
-1.100000e+00    -1.126083e-04  -1.616437e-04  -8.221078e-05
-1.000000e+00    -7.719019e-05  -1.256739e-04  -4.749470e-05
-9.000000e-01    -4.461965e-05  -9.130546e-05  -1.785845e-05
-8.000000e-01    -1.777088e-05  -5.946107e-05  -1.789352e-06
-7.000000e-01    -2.933691e-06  -3.188504e-05  -2.305893e-08
-6.000000e-01    -1.246117e-07  -1.193242e-05  -2.216998e-10
-5.000000e-01    -2.970442e-09  -2.366298e-06  -4.311129e-11
-4.000000e-01    -1.020249e-10  -2.171097e-07  -3.964733e-11
-3.000000e-01    -3.679953e-11  -1.371653e-08  -3.770760e-11
-2.000000e-01    -3.338104e-11  -8.183666e-10  -3.599499e-11
-1.000000e-01    -3.136788e-11  -7.253442e-11  -3.419960e-11
0.000000e+00     -2.968985e-11  -2.803127e-11  -3.239996e-11
1.000000e-01     7.831003e-11   -2.361447e-11  -2.292426e-11
2.000000e-01     8.890931e-11   1.178701e-09   -2.030184e-11
3.000000e-01     1.002376e-10   1.254389e-09   -1.759130e-11
4.000000e-01     1.123553e-10   1.334615e-09   -1.478320e-11
5.000000e-01     1.253277e-10   1.419657e-09   -1.186709e-11
6.000000e-01     1.392258e-10   1.509811e-09   -8.831401e-12
7.000000e-01     1.541262e-10   1.605391e-09   -5.663308e-12
8.000000e-01     1.701119e-10   1.706731e-09   -2.348638e-12
9.000000e-01     1.872729e-10   1.814184e-09   1.128331e-12
1.000000e+00     2.057065e-10   1.928126e-09   4.784986e-12
1.100000e+00     2.255181e-10   2.048954e-09   8.640563e-12
1.200000e+00     2.468220e-10   2.177093e-09   1.271639e-11
1.300000e+00     2.689123e-10   2.312990e-09   1.691000e-11
1.400000e+00     2.935130e-10   2.457123e-09   2.148612e-11
1.500000e+00     3.200027e-10   2.609997e-09   2.635972e-11
1.600000e+00     3.485379e-10   2.772149e-09   3.156261e-11
1.700000e+00     3.792880e-10   2.944148e-09   3.713010e-11
1.800000e+00     4.124366e-10   3.126600e-09   4.310128e-11
1.900000e+00     4.481822e-10   3.320146e-09   4.951937e-11
2.000000e+00     4.867402e-10   3.525467e-09   5.643227e-11
2.100000e+00     5.299112e-10   3.743287e-09   6.389296e-11
2.200000e+00     5.749420e-10   3.974374e-09   7.196022e-11
2.300000e+00     6.235543e-10   4.219541e-09   8.069897e-11
2.400000e+00     6.760448e-10   4.479654e-09   9.018117e-11
2.500000e+00     7.327348e-10   4.755630e-09   1.004864e-10
2.600000e+00     7.939724e-10   5.048443e-09   1.117030e-10
2.700000e+00     8.601341e-10   5.359129e-09   1.239286e-10
2.800000e+00     9.316280e-10   5.688787e-09   1.372712e-10
2.900000e+00     1.008896e-09   6.038357e-09   1.518505e-10
3.000000e+00     1.092416e-09   6.410754e-09   1.677990e-10
3.100000e+00     1.182706e-09   4.160000e-17   1.852635e-10
3.200000e+00     1.280327e-09   2.696000e-16   2.044064e-10
3.300000e+00     1.385886e-09   3.658220e-13   2.254075e-10
3.400000e+00     -1.320000e-17  -1.073610e-12  2.484658e-10
3.500000e+00     -1.460000e-17  1.639090e-11   2.738018e-10
3.600000e+00     -1.999999e-19  -3.016000e-12  3.029696e-10
[POWER Clamp]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    1.395782e-03   1.444091e-03   1.367548e-03
-3.500000e+00    1.343808e-03   1.391594e-03   1.315365e-03
-3.400000e+00    1.291938e-03   1.340042e-03   1.263340e-03
-3.300000e+00    1.240231e-03   1.289427e-03   1.211372e-03
-3.200000e+00    1.188467e-03   1.237977e-03   1.159385e-03
-3.100000e+00    1.136751e-03   1.186586e-03   1.107438e-03
-3.000000e+00    1.085088e-03   1.135259e-03   1.055535e-03
-2.900000e+00    1.033483e-03   1.084002e-03   1.003681e-03
-2.800000e+00    9.819419e-04   1.032820e-03   9.518806e-04
-2.700000e+00    9.304707e-04   9.817214e-04   9.001389e-04
-2.600000e+00    8.790770e-04   9.307138e-04   8.484629e-04
-2.500000e+00    8.277693e-04   8.798068e-04   7.968603e-04
-2.400000e+00    7.765581e-04   8.290114e-04   7.453403e-04
-2.300000e+00    7.254554e-04   7.783404e-04   6.939139e-04
-2.200000e+00    6.744758e-04   7.278093e-04   6.425945e-04
-2.100000e+00    6.236370e-04   6.774360e-04   5.913986e-04
-2.000000e+00    5.729608e-04   6.272426e-04   5.403466e-04
-1.900000e+00    5.224743e-04   5.772557e-04   4.894646e-04
-1.800000e+00    4.722121e-04   5.275085e-04   4.387863e-04
-1.700000e+00    4.222186e-04   4.780423e-04   3.883564e-04
-1.600000e+00    3.725532e-04   4.289101e-04   3.382359e-04
-1.500000e+00    3.232963e-04   3.801810e-04   2.885108e-04
-1.400000e+00    2.745616e-04   3.319472e-04   2.393083e-04
-1.300000e+00    2.265163e-04   2.843352e-04   1.908268e-04
-1.200000e+00    1.794195e-04   2.375252e-04   1.434001e-04
-1.100000e+00    1.337017e-04   1.917836e-04   9.765112e-05
-1.000000e+00    9.014720e-05   1.475257e-04   5.499963e-05
-9.000000e-01    5.044116e-05   1.054391e-04   1.920246e-05
-8.000000e-01    1.840530e-05   6.674170e-05   1.382920e-06
-7.000000e-01    2.214306e-06   3.381595e-05   1.438277e-08
-6.000000e-01    7.131848e-08   1.078017e-05   6.429937e-10
-5.000000e-01    3.569273e-09   1.507158e-06   4.924300e-10
-4.000000e-01    1.934350e-09   1.147638e-07   4.461602e-10
-3.000000e-01    1.757937e-09   1.385582e-08   4.049930e-10
-2.000000e-01    1.623555e-09   7.568594e-09   3.676561e-10
-1.000000e-01    1.500047e-09   6.823385e-09   3.337597e-10
0.000000e+00     1.385886e-09   6.410754e-09   3.029696e-10
1.000000e-01     1.280327e-09   6.038357e-09   2.749850e-10
2.000000e-01     1.182706e-09   5.688787e-09   2.483104e-10
3.000000e-01     1.092416e-09   5.359129e-09   2.252671e-10
4.000000e-01     1.008896e-09   5.048443e-09   2.042797e-10
5.000000e-01     9.316279e-10   4.755630e-09   1.851491e-10
6.000000e-01     8.601341e-10   4.479654e-09   1.676956e-10
7.000000e-01     7.939724e-10   4.219541e-09   1.517571e-10
8.000000e-01     7.327349e-10   3.974374e-09   1.371868e-10
9.000000e-01     6.760448e-10   3.743287e-09   1.238524e-10
1.000000e+00     6.235543e-10   3.525467e-09   1.116342e-10
1.100000e+00     5.749420e-10   3.320146e-09   1.004243e-10
1.200000e+00     5.299112e-10   3.126600e-09   9.012501e-11
1.300000e+00     4.881880e-10   2.944148e-09   8.064825e-11
1.400000e+00     4.495193e-10   2.772149e-09   7.191444e-11
1.500000e+00     4.122983e-10   2.609997e-09   6.385163e-11
1.600000e+00     3.791603e-10   2.457123e-09   5.639490e-11
1.700000e+00     3.484200e-10   2.312990e-09   4.948561e-11
1.800000e+00     3.198939e-10   2.177093e-09   4.307080e-11
1.900000e+00     2.934125e-10   2.048954e-09   3.710258e-11
2.000000e+00     2.688195e-10   1.928126e-09   3.153774e-11
2.100000e+00     2.459703e-10   1.814184e-09   2.633725e-11
2.200000e+00     2.255181e-10   1.706731e-09   2.146585e-11
2.300000e+00     2.057065e-10   1.605391e-09   1.689169e-11
2.400000e+00     1.872729e-10   1.509811e-09   1.258597e-11
2.500000e+00     1.701119e-10   1.419657e-09   8.640567e-12
2.600000e+00     1.541262e-10   1.334614e-09   4.784983e-12
2.700000e+00     1.392258e-10   1.254389e-09   1.128334e-12
2.800000e+00     1.253277e-10   1.178701e-09   -2.348635e-12
2.900000e+00     1.123553e-10   -2.361447e-11  -5.663308e-12
3.000000e+00     1.002376e-10   -2.803127e-11  -8.831397e-12
3.100000e+00     8.890931e-11   -1.769000e-18  -1.186709e-11
3.200000e+00     7.831004e-11   -1.923520e-15  -1.478320e-11
3.300000e+00     -2.970000e-11  -6.760046e-12  -1.759130e-11
3.400000e+00     -1.343526e-13  1.797035e-11   -2.030184e-11
3.500000e+00     5.638167e-14   -4.346940e-11  -2.292426e-11
3.600000e+00     -2.700000e-20  2.246480e-10   -3.240000e-11
[End]
