[IBIS Ver]       5.0
[File Name]      sg13g2_iopadout16ma.ibs
[File Rev]       0.1
[Source]         koibis: ngspice runs of the IHP SG13G2 kit netlist (sg13g2_io.spi)
[Notes]          sg13g2_IOPadOut16mA (Output) by the variant full-partition: outside 0..Vcc, the simulated current less
                   the written clamps as an IBIS simulator adds them.
                 Variant: full-partition
                 Corners: typ typ_1p2V_3p3V_25C 3.300000e+00 V 2.500000e+01 C, min slow_1p08V_3p0V_125C 3.000000e+00 V
                   1.250000e+02 C, max fast_1p32V_3p6V_m40C 3.600000e+00 V -4.000000e+01 C
                 Command: koibis build; koibis release (make study)
[Disclaimer]     A study model: see the koibis README for its measured errors.
[Component]      sg13g2_IOPadOut16mA
[Manufacturer]   IHP SG13G2 open kit, characterised by koibis
[Package]
| variable       typ            min            max
R_pkg            0.000000e+00   NA             NA
L_pkg            0.000000e+00   NA             NA
C_pkg            0.000000e+00   NA             NA
[Pin]  signal_name  model_name     R_pin  L_pin  C_pin
pad    pad          sg13g2_IOPadOut16mA
iovdd  iovdd        POWER
iovss  iovss        GND
[Model]          sg13g2_IOPadOut16mA
Model_type       Output
Polarity         Non-Inverting
Vmeas = 1.650000e+00
Cref = 0.000000e+00
Rref = 5.000000e+01
Vref = 1.650000e+00
| variable       typ            min            max
C_comp           3.988873e-13   4.073857e-13   3.958907e-13
[Model Spec]
| variable       typ            min            max
Vmeas            1.650000e+00   1.500000e+00   1.800000e+00
Vref             1.650000e+00   1.500000e+00   1.800000e+00
[Temperature Range]   2.500000e+01   1.250000e+02   -4.000000e+01
[Voltage Range]       3.300000e+00   3.000000e+00   3.600000e+00
[Pulldown]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    -5.645905e-02  -4.757573e-02  -6.643577e-02
-3.500000e+00    -5.515572e-02  -4.634125e-02  -6.508056e-02
-3.400000e+00    -5.384268e-02  -4.510088e-02  -6.371051e-02
-3.300000e+00    -5.251983e-02  -4.385447e-02  -6.232497e-02
-3.200000e+00    -5.118561e-02  -4.260124e-02  -6.092300e-02
-3.100000e+00    -4.984017e-02  -4.134143e-02  -5.950417e-02
-3.000000e+00    -4.848308e-02  -4.007505e-02  -5.806778e-02
-2.900000e+00    -4.711384e-02  -3.880186e-02  -5.661307e-02
-2.800000e+00    -4.573192e-02  -3.752161e-02  -5.513919e-02
-2.700000e+00    -4.433672e-02  -3.623400e-02  -5.364517e-02
-2.600000e+00    -4.292758e-02  -3.493872e-02  -5.212996e-02
-2.500000e+00    -4.150373e-02  -3.363540e-02  -5.059235e-02
-2.400000e+00    -4.006435e-02  -3.232365e-02  -4.903100e-02
-2.300000e+00    -3.860847e-02  -3.100302e-02  -4.744436e-02
-2.200000e+00    -3.713502e-02  -2.967300e-02  -4.583070e-02
-2.100000e+00    -3.564278e-02  -2.833301e-02  -4.418804e-02
-2.000000e+00    -3.413037e-02  -2.698784e-02  -4.251409e-02
-1.900000e+00    -3.259619e-02  -2.562624e-02  -4.080627e-02
-1.800000e+00    -3.103846e-02  -2.425258e-02  -3.906160e-02
-1.700000e+00    -2.945515e-02  -2.286592e-02  -3.727669e-02
-1.600000e+00    -2.784401e-02  -2.146526e-02  -3.544771e-02
-1.500000e+00    -2.620253e-02  -2.004954e-02  -3.357036e-02
-1.400000e+00    -2.452810e-02  -1.861765e-02  -3.164001e-02
-1.300000e+00    -2.281819e-02  -1.716023e-02  -2.965196e-02
-1.200000e+00    -2.107092e-02  -1.569310e-02  -2.760246e-02
-1.100000e+00    -1.928665e-02  -1.420852e-02  -2.549185e-02
-1.000000e+00    -1.747274e-02  -1.270885e-02  -2.334004e-02
-9.000000e-01    -1.566626e-02  -1.120166e-02  -2.126723e-02
-8.000000e-01    -1.400756e-02  -9.710680e-03  -1.942370e-02
-7.000000e-01    -1.251482e-02  -8.304288e-03  -1.744301e-02
-6.000000e-01    -1.091968e-02  -7.092033e-03  -1.529014e-02
-5.000000e-01    -9.236060e-03  -5.939081e-03  -1.299805e-02
-4.000000e-01    -7.477936e-03  -4.770862e-03  -1.057887e-02
-3.000000e-01    -5.656682e-03  -3.582021e-03  -8.044367e-03
-2.000000e-01    -3.787092e-03  -2.380896e-03  -5.413405e-03
-1.000000e-01    -1.891035e-03  -1.180787e-03  -2.716632e-03
0.000000e+00     -4.015080e-11  -1.485699e-09  -2.091180e-10
1.000000e-01     1.843560e-03   1.137330e-03   2.672833e-03
2.000000e-01     3.595665e-03   2.206692e-03   5.234819e-03
3.000000e-01     5.221874e-03   3.189712e-03   7.632166e-03
4.000000e-01     6.699113e-03   4.075131e-03   9.826859e-03
5.000000e-01     8.015868e-03   4.858520e-03   1.179762e-02
6.000000e-01     9.170882e-03   5.541242e-03   1.353855e-02
7.000000e-01     1.017089e-02   6.129017e-03   1.505608e-02
8.000000e-01     1.102806e-02   6.630387e-03   1.636525e-02
9.000000e-01     1.175753e-02   7.055315e-03   1.748616e-02
1.000000e+00     1.237549e-02   7.414078e-03   1.844106e-02
1.100000e+00     1.289777e-02   7.716506e-03   1.925220e-02
1.200000e+00     1.333898e-02   7.971535e-03   1.994049e-02
1.300000e+00     1.371214e-02   8.187006e-03   2.052481e-02
1.400000e+00     1.402848e-02   8.369636e-03   2.102168e-02
1.500000e+00     1.429757e-02   8.525076e-03   2.144529e-02
1.600000e+00     1.452741e-02   8.658026e-03   2.180765e-02
1.700000e+00     1.472464e-02   8.781085e-03   2.211886e-02
1.800000e+00     1.490749e-02   8.878505e-03   2.240740e-02
1.900000e+00     1.505293e-02   8.963372e-03   2.263678e-02
2.000000e+00     1.517988e-02   9.037771e-03   2.283669e-02
2.100000e+00     1.529135e-02   9.103406e-03   2.301181e-02
2.200000e+00     1.538978e-02   9.161675e-03   2.316603e-02
2.300000e+00     1.547721e-02   9.213728e-03   2.330254e-02
2.400000e+00     1.555531e-02   9.260511e-03   2.342402e-02
2.500000e+00     1.562547e-02   9.302809e-03   2.353267e-02
2.600000e+00     1.568886e-02   9.341276e-03   2.363035e-02
2.700000e+00     1.574643e-02   9.376461e-03   2.371861e-02
2.800000e+00     1.579661e-02   9.407482e-03   2.379486e-02
2.900000e+00     1.584526e-02   9.437650e-03   2.386858e-02
3.000000e+00     1.589022e-02   9.465766e-03   2.393622e-02
3.100000e+00     1.593207e-02   9.492194e-03   2.399868e-02
3.200000e+00     1.597138e-02   9.517492e-03   2.405680e-02
3.300000e+00     1.600870e-02   9.545390e-03   2.411136e-02
3.400000e+00     1.604463e-02   9.601527e-03   2.416321e-02
3.500000e+00     1.607982e-02   9.742242e-03   2.421322e-02
3.600000e+00     1.611520e-02   1.009755e-02   2.426235e-02
3.800000e+00     1.626999e-02   1.331405e-02   2.436243e-02
4.000000e+00     1.695284e-02   1.843512e-02   2.447765e-02
4.200000e+00     1.929875e-02   2.410856e-02   2.491141e-02
4.400000e+00     2.466761e-02   3.006151e-02   2.625266e-02
4.600000e+00     3.087528e-02   3.621428e-02   2.975946e-02
4.800000e+00     3.744461e-02   4.253416e-02   3.612792e-02
5.000000e+00     4.429502e-02   4.900728e-02   4.320514e-02
5.200000e+00     5.140773e-02   5.562981e-02   5.072244e-02
5.400000e+00     5.879135e-02   6.240525e-02   5.866783e-02
5.600000e+00     6.647781e-02   6.933819e-02   6.711015e-02
5.800000e+00     7.453775e-02   7.644436e-02   7.628926e-02
6.000000e+00     8.316606e-02   8.376411e-02   8.772345e-02
6.200000e+00     9.341121e-02   9.138538e-02   9.746025e-02
6.400000e+00     1.023548e-01   9.971800e-02   1.075755e-01
6.600000e+00     1.115417e-01   1.079484e-01   1.180990e-01
6.800000e+00     1.210138e-01   1.158936e-01   1.290405e-01
7.000000e+00     1.307792e-01   1.239941e-01   1.404073e-01
7.200000e+00     1.408418e-01   1.322582e-01   1.522069e-01
[Pullup]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    1.266412e-01   1.073261e-01   1.467143e-01
-3.500000e+00    1.225102e-01   1.038746e-01   1.421566e-01
-3.400000e+00    1.183836e-01   1.004236e-01   1.375981e-01
-3.300000e+00    1.142614e-01   9.697299e-02   1.330383e-01
-3.200000e+00    1.101429e-01   9.352083e-02   1.284768e-01
-3.100000e+00    1.060281e-01   9.006788e-02   1.239133e-01
-3.000000e+00    1.019175e-01   8.661400e-02   1.193472e-01
-2.900000e+00    9.781143e-02   8.315899e-02   1.147779e-01
-2.800000e+00    9.370965e-02   7.970263e-02   1.102048e-01
-2.700000e+00    8.961189e-02   7.624468e-02   1.056272e-01
-2.600000e+00    8.551782e-02   7.278486e-02   1.010442e-01
-2.500000e+00    8.142709e-02   6.932284e-02   9.645481e-02
-2.400000e+00    7.733930e-02   6.585825e-02   9.185920e-02
-2.300000e+00    7.325405e-02   6.239249e-02   8.725760e-02
-2.200000e+00    6.917086e-02   5.892706e-02   8.264905e-02
-2.100000e+00    6.508931e-02   5.546193e-02   7.803251e-02
-2.000000e+00    6.100893e-02   5.199713e-02   7.340692e-02
-1.900000e+00    5.692933e-02   4.853277e-02   6.877119e-02
-1.800000e+00    5.285025e-02   4.506903e-02   6.412431e-02
-1.700000e+00    4.877165e-02   4.160633e-02   5.946542e-02
-1.600000e+00    4.469391e-02   3.814534e-02   5.479409e-02
-1.500000e+00    4.061820e-02   3.468722e-02   5.011071e-02
-1.400000e+00    3.654708e-02   3.123391e-02   4.541728e-02
-1.300000e+00    3.248580e-02   2.778863e-02   4.071914e-02
-1.200000e+00    2.844514e-02   2.435686e-02   3.602930e-02
-1.100000e+00    2.444845e-02   2.094825e-02   3.138104e-02
-1.000000e+00    2.055327e-02   1.758076e-02   2.687738e-02
-9.000000e-01    1.695373e-02   1.429075e-02   2.302797e-02
-8.000000e-01    1.417378e-02   1.115917e-02   2.014536e-02
-7.000000e-01    1.216537e-02   8.393974e-03   1.738323e-02
-6.000000e-01    1.026614e-02   6.490306e-03   1.466501e-02
-5.000000e-01    8.411162e-03   5.253667e-03   1.201292e-02
-4.000000e-01    6.607671e-03   4.138067e-03   9.437436e-03
-3.000000e-01    4.861302e-03   3.054674e-03   6.944839e-03
-2.000000e-01    3.176020e-03   2.001649e-03   4.539432e-03
-1.000000e-01    1.554855e-03   9.823563e-04   2.224007e-03
0.000000e+00     9.244627e-10   4.380575e-09   2.020211e-10
1.000000e-01     -1.487961e-03  -9.434977e-04  -2.132717e-03
2.000000e-01     -2.907705e-03  -1.845485e-03  -4.173656e-03
3.000000e-01     -4.254935e-03  -2.700730e-03  -6.119471e-03
4.000000e-01     -5.523677e-03  -3.502991e-03  -7.964424e-03
5.000000e-01     -6.707412e-03  -4.246152e-03  -9.701347e-03
6.000000e-01     -7.800443e-03  -4.925328e-03  -1.132328e-02
7.000000e-01     -8.799015e-03  -5.537686e-03  -1.282489e-02
8.000000e-01     -9.701878e-03  -6.082790e-03  -1.420329e-02
9.000000e-01     -1.051037e-02  -6.562502e-03  -1.545831e-02
1.000000e+00     -1.122814e-02  -6.980570e-03  -1.659237e-02
1.100000e+00     -1.186067e-02  -7.342069e-03  -1.761016e-02
1.200000e+00     -1.241472e-02  -7.652821e-03  -1.851821e-02
1.300000e+00     -1.289776e-02  -7.918892e-03  -1.932430e-02
1.400000e+00     -1.331749e-02  -8.146206e-03  -2.003701e-02
1.500000e+00     -1.368145e-02  -8.340284e-03  -2.066525e-02
1.600000e+00     -1.399678e-02  -8.506102e-03  -2.121786e-02
1.700000e+00     -1.427002e-02  -8.648031e-03  -2.170334e-02
1.800000e+00     -1.450701e-02  -8.769841e-03  -2.212966e-02
1.900000e+00     -1.471293e-02  -8.874737e-03  -2.250414e-02
2.000000e+00     -1.490487e-02  -8.965420e-03  -2.285496e-02
2.100000e+00     -1.505967e-02  -9.049783e-03  -2.314201e-02
2.200000e+00     -1.519536e-02  -9.117558e-03  -2.339523e-02
2.300000e+00     -1.531471e-02  -9.176978e-03  -2.361913e-02
2.400000e+00     -1.542009e-02  -9.229319e-03  -2.381761e-02
2.500000e+00     -1.551349e-02  -9.275642e-03  -2.399406e-02
2.600000e+00     -1.559659e-02  -9.316829e-03  -2.415140e-02
2.700000e+00     -1.567081e-02  -9.353617e-03  -2.429212e-02
2.800000e+00     -1.573736e-02  -9.386622e-03  -2.441838e-02
2.900000e+00     -1.579727e-02  -9.414786e-03  -2.453202e-02
3.000000e+00     -1.585139e-02  -9.441905e-03  -2.463464e-02
3.100000e+00     -1.590047e-02  -9.466530e-03  -2.472759e-02
3.200000e+00     -1.594513e-02  -9.488995e-03  -2.481206e-02
3.300000e+00     -1.598404e-02  -9.509840e-03  -2.488905e-02
3.400000e+00     -1.602164e-02  -9.533408e-03  -2.495945e-02
3.500000e+00     -1.605619e-02  -9.587000e-03  -2.502400e-02
3.600000e+00     -1.608806e-02  -9.728049e-03  -2.508085e-02
3.800000e+00     -1.616232e-02  -1.066857e-02  -2.518678e-02
4.000000e+00     -1.654497e-02  -1.232836e-02  -2.527813e-02
4.200000e+00     -1.759541e-02  -1.426804e-02  -2.549844e-02
4.400000e+00     -1.965266e-02  -1.638696e-02  -2.641500e-02
4.600000e+00     -2.206719e-02  -1.864274e-02  -2.806833e-02
4.800000e+00     -2.468582e-02  -2.099576e-02  -3.074791e-02
5.000000e+00     -2.745260e-02  -2.345202e-02  -3.374499e-02
5.200000e+00     -3.032206e-02  -2.598351e-02  -3.693031e-02
5.400000e+00     -3.330094e-02  -2.858259e-02  -4.023984e-02
5.600000e+00     -3.636534e-02  -3.124657e-02  -4.368171e-02
5.800000e+00     -3.951523e-02  -3.397751e-02  -4.723099e-02
6.000000e+00     -4.275870e-02  -3.678204e-02  -5.089503e-02
6.200000e+00     -4.611163e-02  -3.968319e-02  -5.469324e-02
6.400000e+00     -4.961737e-02  -4.267453e-02  -5.865741e-02
6.600000e+00     -5.327503e-02  -4.578638e-02  -6.286480e-02
6.800000e+00     -5.714399e-02  -4.904542e-02  -6.732448e-02
7.000000e+00     -6.128202e-02  -5.248533e-02  -7.214786e-02
7.200000e+00     -6.576688e-02  -5.614899e-02  -7.745854e-02
[Ramp]
| variable       typ                        min                        max
dV/dt_r          4.658516e-01/4.461112e-10  2.786427e-01/6.501510e-10  7.146621e-01/3.486162e-10
dV/dt_f          4.690153e-01/5.294204e-10  2.794311e-01/7.223423e-10  7.034478e-01/4.083513e-10
R_load = 5.000000e+01
[End]
