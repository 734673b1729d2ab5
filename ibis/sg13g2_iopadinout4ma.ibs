[IBIS Ver]       5.0
[File Name]      sg13g2_iopadinout4ma.ibs
[File Rev]       0.1
[Source]         koibis: ngspice runs of the IHP SG13G2 kit netlist (sg13g2_io.spi)
[Notes]          sg13g2_IOPadInOut4mA (I/O) by the variant full-partition: outside 0..Vcc, the simulated current less
                   the written clamps as an IBIS simulator adds them.
                 Variant: full-partition
                 Corners: typ typ_1p2V_3p3V_25C 3.300000e+00 V 2.500000e+01 C, min slow_1p08V_3p0V_125C 3.000000e+00 V
                   1.250000e+02 C, max fast_1p32V_3p6V_m40C 3.600000e+00 V -4.000000e+01 C
                 Command: koibis build; koibis release (make study)
[Disclaimer]     A study model: see the koibis README for its measured errors.
[Component]      sg13g2_IOPadInOut4mA
[Manufacturer]   IHP SG13G2 open kit, characterised by koibis
[Package]
| variable       typ            min            max
R_pkg            0.000000e+00   NA             NA
L_pkg            0.000000e+00   NA             NA
C_pkg            0.000000e+00   NA             NA
[Pin]  signal_name  model_name     R_pin  L_pin  C_pin
pad    pad          sg13g2_IOPadInOut4mA
iovdd  iovdd        POWER
iovss  iovss        GND
[Model]          sg13g2_IOPadInOut4mA
Model_type       I/O
Polarity         Non-Inverting
Enable           Active-High
Vinl = 0.000000e+00
Vinh = 3.300000e+00
Vmeas = 1.650000e+00
Cref = 0.000000e+00
Rref = 5.000000e+01
Vref = 1.650000e+00
| variable       typ            min            max
C_comp           1.222345e-13   1.274543e-13   1.173184e-13
[Model Spec]
| variable       typ            min            max
Vinl             0.000000e+00   0.000000e+00   0.000000e+00
Vinh             3.300000e+00   3.300000e+00   3.300000e+00
Vmeas            1.650000e+00   1.500000e+00   1.800000e+00
Vref             1.650000e+00   1.500000e+00   1.800000e+00
[Temperature Range]   2.500000e+01   1.250000e+02   -4.000000e+01
[Voltage Range]       3.300000e+00   3.000000e+00   3.600000e+00
[Pulldown]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    -4.311892e-03  -3.305759e-03  -5.369746e-03
-3.500000e+00    -4.359862e-03  -3.325009e-03  -5.451521e-03
-3.400000e+00    -4.406076e-03  -3.342803e-03  -5.530873e-03
-3.300000e+00    -4.451633e-03  -3.359772e-03  -5.607577e-03
-3.200000e+00    -4.493845e-03  -3.374251e-03  -5.681376e-03
-3.100000e+00    -4.533657e-03  -3.386741e-03  -5.751975e-03
-3.000000e+00    -4.570828e-03  -3.397132e-03  -5.819041e-03
-2.900000e+00    -4.605054e-03  -3.405169e-03  -5.882197e-03
-2.800000e+00    -4.635996e-03  -3.410593e-03  -5.941019e-03
-2.700000e+00    -4.663266e-03  -3.413120e-03  -5.995029e-03
-2.600000e+00    -4.686432e-03  -3.412434e-03  -6.043689e-03
-2.500000e+00    -4.705006e-03  -3.409040e-03  -6.086392e-03
-2.400000e+00    -4.719161e-03  -3.400990e-03  -6.122455e-03
-2.300000e+00    -4.727039e-03  -3.388554e-03  -6.151104e-03
-2.200000e+00    -4.728471e-03  -3.371248e-03  -6.171461e-03
-2.100000e+00    -4.722670e-03  -3.348528e-03  -6.182526e-03
-2.000000e+00    -4.708739e-03  -3.319787e-03  -6.183154e-03
-1.900000e+00    -4.685656e-03  -3.284345e-03  -6.172032e-03
-1.800000e+00    -4.652254e-03  -3.241446e-03  -6.147646e-03
-1.700000e+00    -4.607204e-03  -3.190248e-03  -6.108243e-03
-1.600000e+00    -4.545503e-03  -3.126654e-03  -6.051786e-03
-1.500000e+00    -4.471732e-03  -3.055502e-03  -5.975901e-03
-1.400000e+00    -4.376972e-03  -2.972862e-03  -5.877819e-03
-1.300000e+00    -4.266625e-03  -2.875591e-03  -5.754310e-03
-1.200000e+00    -4.134434e-03  -2.766076e-03  -5.601619e-03
-1.100000e+00    -3.977555e-03  -2.641052e-03  -5.415412e-03
-1.000000e+00    -3.792884e-03  -2.499031e-03  -5.190780e-03
-9.000000e-01    -3.577138e-03  -2.338523e-03  -4.922481e-03
-8.000000e-01    -3.327140e-03  -2.158108e-03  -4.609027e-03
-7.000000e-01    -3.041004e-03  -1.956529e-03  -4.244623e-03
-6.000000e-01    -2.701183e-03  -1.731465e-03  -3.787219e-03
-5.000000e-01    -2.304651e-03  -1.474465e-03  -3.245264e-03
-4.000000e-01    -1.869314e-03  -1.191460e-03  -2.644650e-03
-3.000000e-01    -1.414167e-03  -8.954246e-04  -2.011091e-03
-2.000000e-01    -9.467729e-04  -5.952192e-04  -1.353351e-03
-1.000000e-01    -4.727588e-04  -2.951963e-04  -6.791578e-04
0.000000e+00     -3.478770e-11  -3.947119e-10  -7.927949e-11
1.000000e-01     4.608900e-04   2.843324e-04   6.682083e-04
2.000000e-01     8.989163e-04   5.516741e-04   1.308705e-03
3.000000e-01     1.305469e-03   7.974292e-04   1.908041e-03
4.000000e-01     1.674778e-03   1.018784e-03   2.456715e-03
5.000000e-01     2.003967e-03   1.214631e-03   2.949405e-03
6.000000e-01     2.292721e-03   1.385312e-03   3.384638e-03
7.000000e-01     2.542724e-03   1.532256e-03   3.764020e-03
8.000000e-01     2.757016e-03   1.657598e-03   4.091312e-03
9.000000e-01     2.939383e-03   1.763830e-03   4.371540e-03
1.000000e+00     3.093873e-03   1.853521e-03   4.610265e-03
1.100000e+00     3.224442e-03   1.929128e-03   4.813049e-03
1.200000e+00     3.334746e-03   1.992885e-03   4.985123e-03
1.300000e+00     3.428035e-03   2.046753e-03   5.131203e-03
1.400000e+00     3.507121e-03   2.092411e-03   5.255420e-03
1.500000e+00     3.574393e-03   2.131271e-03   5.361322e-03
1.600000e+00     3.631852e-03   2.164509e-03   5.451913e-03
1.700000e+00     3.681160e-03   2.195274e-03   5.529714e-03
1.800000e+00     3.726874e-03   2.219629e-03   5.601851e-03
1.900000e+00     3.763233e-03   2.240846e-03   5.659194e-03
2.000000e+00     3.794971e-03   2.259446e-03   5.709172e-03
2.100000e+00     3.822837e-03   2.275855e-03   5.752953e-03
2.200000e+00     3.847445e-03   2.290422e-03   5.791507e-03
2.300000e+00     3.869302e-03   2.303435e-03   5.825636e-03
2.400000e+00     3.888828e-03   2.314497e-03   5.856004e-03
2.500000e+00     3.906369e-03   2.325166e-03   5.883167e-03
2.600000e+00     3.922215e-03   2.334862e-03   5.907587e-03
2.700000e+00     3.936608e-03   2.343725e-03   5.929653e-03
2.800000e+00     3.949154e-03   2.351875e-03   5.948716e-03
2.900000e+00     3.961317e-03   2.359418e-03   5.967145e-03
3.000000e+00     3.972556e-03   2.366447e-03   5.984056e-03
3.100000e+00     3.983019e-03   2.373044e-03   5.999671e-03
3.200000e+00     3.992845e-03   2.379310e-03   6.014199e-03
3.300000e+00     4.002176e-03   2.385328e-03   6.027841e-03
3.400000e+00     4.011158e-03   2.391193e-03   6.040803e-03
3.500000e+00     4.019953e-03   2.397010e-03   6.053306e-03
3.600000e+00     4.028738e-03   2.402895e-03   6.065588e-03
3.800000e+00     4.047103e-03   2.415073e-03   6.090608e-03
4.000000e+00     4.068180e-03   2.429460e-03   6.118488e-03
4.200000e+00     4.094419e-03   2.448012e-03   6.152587e-03
4.400000e+00     4.127160e-03   2.471592e-03   6.197144e-03
4.600000e+00     4.174686e-03   2.502699e-03   6.257432e-03
4.800000e+00     4.236813e-03   2.543845e-03   6.339036e-03
5.000000e+00     4.320050e-03   2.597899e-03   6.452551e-03
5.200000e+00     4.430832e-03   2.668213e-03   6.606273e-03
5.400000e+00     4.577496e-03   2.758820e-03   6.816153e-03
5.600000e+00     4.772034e-03   2.874839e-03   7.108215e-03
5.800000e+00     5.034970e-03   3.023335e-03   7.547801e-03
6.000000e+00     5.417202e-03   3.215509e-03   8.518272e-03
6.200000e+00     6.182569e-03   3.474330e-03   9.034720e-03
6.400000e+00     6.602877e-03   3.904006e-03   9.619951e-03
6.600000e+00     7.066203e-03   4.299225e-03   1.028334e-02
6.800000e+00     7.584644e-03   4.620670e-03   1.102876e-02
7.000000e+00     8.164480e-03   4.981058e-03   1.185947e-02
7.200000e+00     8.818716e-03   5.382435e-03   1.277840e-02
[Pullup]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    8.060713e-03   4.143666e-03   1.140526e-02
-3.500000e+00    7.958681e-03   4.112601e-03   1.128371e-02
-3.400000e+00    7.853860e-03   4.079745e-03   1.115711e-02
-3.300000e+00    7.746112e-03   4.044982e-03   1.102524e-02
-3.200000e+00    7.635286e-03   4.008192e-03   1.088785e-02
-3.100000e+00    7.521219e-03   3.969240e-03   1.074466e-02
-3.000000e+00    7.403731e-03   3.927982e-03   1.059538e-02
-2.900000e+00    7.282623e-03   3.884260e-03   1.043970e-02
-2.800000e+00    7.157679e-03   3.837901e-03   1.027729e-02
-2.700000e+00    7.028659e-03   3.788718e-03   1.010775e-02
-2.600000e+00    6.895298e-03   3.736506e-03   9.930696e-03
-2.500000e+00    6.757305e-03   3.681039e-03   9.745677e-03
-2.400000e+00    6.614357e-03   3.622072e-03   9.552209e-03
-2.300000e+00    6.466093e-03   3.559333e-03   9.349760e-03
-2.200000e+00    6.312117e-03   3.492525e-03   9.137747e-03
-2.100000e+00    6.151986e-03   3.421322e-03   8.915531e-03
-2.000000e+00    5.985207e-03   3.345364e-03   8.682408e-03
-1.900000e+00    5.811234e-03   3.264255e-03   8.437605e-03
-1.800000e+00    5.629460e-03   3.177562e-03   8.180272e-03
-1.700000e+00    5.439209e-03   3.084806e-03   7.909474e-03
-1.600000e+00    5.239734e-03   2.985465e-03   7.624189e-03
-1.500000e+00    5.030211e-03   2.878967e-03   7.323298e-03
-1.400000e+00    4.809735e-03   2.764692e-03   7.005587e-03
-1.300000e+00    4.577319e-03   2.641970e-03   6.669749e-03
-1.200000e+00    4.331904e-03   2.510090e-03   6.314399e-03
-1.100000e+00    4.072389e-03   2.368308e-03   5.938158e-03
-1.000000e+00    3.797751e-03   2.215882e-03   5.540122e-03
-9.000000e-01    3.508163e-03   2.052180e-03   5.123823e-03
-8.000000e-01    3.207487e-03   1.876324e-03   4.670718e-03
-7.000000e-01    2.871444e-03   1.699031e-03   4.156688e-03
-6.000000e-01    2.493671e-03   1.501084e-03   3.590987e-03
-5.000000e-01    2.082397e-03   1.274925e-03   2.985856e-03
-4.000000e-01    1.649745e-03   1.025328e-03   2.358435e-03
-3.000000e-01    1.215264e-03   7.626490e-04   1.736201e-03
-2.000000e-01    7.940035e-04   5.003494e-04   1.134858e-03
-1.000000e-01    3.887134e-04   2.455847e-04   5.560013e-04
0.000000e+00     1.386018e-09   6.437081e-09   3.029798e-10
1.000000e-01     -3.719892e-04  -2.358694e-04  -5.331791e-04
2.000000e-01     -7.269252e-04  -4.613665e-04  -1.043414e-03
3.000000e-01     -1.063733e-03  -6.751780e-04  -1.529867e-03
4.000000e-01     -1.380918e-03  -8.757435e-04  -1.991106e-03
5.000000e-01     -1.676852e-03  -1.061534e-03  -2.425337e-03
6.000000e-01     -1.950110e-03  -1.231328e-03  -2.830819e-03
7.000000e-01     -2.199753e-03  -1.384418e-03  -3.206222e-03
8.000000e-01     -2.425469e-03  -1.520694e-03  -3.550823e-03
9.000000e-01     -2.627592e-03  -1.640622e-03  -3.864577e-03
1.000000e+00     -2.807034e-03  -1.745140e-03  -4.148091e-03
1.100000e+00     -2.965167e-03  -1.835514e-03  -4.402541e-03
1.200000e+00     -3.103680e-03  -1.913203e-03  -4.629552e-03
1.300000e+00     -3.224439e-03  -1.979721e-03  -4.831075e-03
1.400000e+00     -3.329371e-03  -2.036549e-03  -5.009253e-03
1.500000e+00     -3.420363e-03  -2.085069e-03  -5.166313e-03
1.600000e+00     -3.499196e-03  -2.126523e-03  -5.304465e-03
1.700000e+00     -3.567503e-03  -2.162006e-03  -5.425835e-03
1.800000e+00     -3.626751e-03  -2.192458e-03  -5.532416e-03
1.900000e+00     -3.678232e-03  -2.218683e-03  -5.626036e-03
2.000000e+00     -3.726216e-03  -2.241353e-03  -5.713740e-03
2.100000e+00     -3.764918e-03  -2.261036e-03  -5.785503e-03
2.200000e+00     -3.798840e-03  -2.278201e-03  -5.848808e-03
2.300000e+00     -3.826715e-03  -2.293239e-03  -5.904781e-03
2.400000e+00     -3.853342e-03  -2.306477e-03  -5.954402e-03
2.500000e+00     -3.876930e-03  -2.318185e-03  -5.998515e-03
2.600000e+00     -3.897906e-03  -2.328588e-03  -6.035545e-03
2.700000e+00     -3.916633e-03  -2.337873e-03  -6.071026e-03
2.800000e+00     -3.933416e-03  -2.346198e-03  -6.102850e-03
2.900000e+00     -3.948514e-03  -2.353697e-03  -6.131483e-03
3.000000e+00     -3.962149e-03  -2.360476e-03  -6.157328e-03
3.100000e+00     -3.974507e-03  -2.366632e-03  -6.180731e-03
3.200000e+00     -3.985749e-03  -2.372244e-03  -6.201989e-03
3.300000e+00     -3.996011e-03  -2.377379e-03  -6.221359e-03
3.400000e+00     -4.005410e-03  -2.382096e-03  -6.239063e-03
3.500000e+00     -4.014048e-03  -2.386445e-03  -6.255292e-03
3.600000e+00     -4.022012e-03  -2.390469e-03  -6.270214e-03
3.800000e+00     -4.036216e-03  -2.397580e-03  -6.296694e-03
4.000000e+00     -4.048541e-03  -2.403899e-03  -6.319465e-03
4.200000e+00     -4.059425e-03  -2.409810e-03  -6.339293e-03
4.400000e+00     -4.069044e-03  -2.415357e-03  -6.356851e-03
4.600000e+00     -4.078873e-03  -2.421136e-03  -6.372851e-03
4.800000e+00     -4.088857e-03  -2.427230e-03  -6.387969e-03
5.000000e+00     -4.103399e-03  -2.435842e-03  -6.404062e-03
5.200000e+00     -4.114347e-03  -2.447687e-03  -6.422437e-03
5.400000e+00     -4.134814e-03  -2.464659e-03  -6.442123e-03
5.600000e+00     -4.164159e-03  -2.488429e-03  -6.475007e-03
5.800000e+00     -4.206015e-03  -2.523677e-03  -6.521496e-03
6.000000e+00     -4.267076e-03  -2.573051e-03  -6.588436e-03
6.200000e+00     -4.352963e-03  -2.643930e-03  -6.684487e-03
6.400000e+00     -4.476556e-03  -2.736423e-03  -6.820558e-03
6.600000e+00     -4.639156e-03  -2.858421e-03  -7.018296e-03
6.800000e+00     -4.856816e-03  -3.017120e-03  -7.281746e-03
7.000000e+00     -5.143966e-03  -3.221128e-03  -7.640362e-03
7.200000e+00     -5.517903e-03  -3.481153e-03  -8.125439e-03
[GND Clamp]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    -1.066439e-02  -9.481250e-03  -1.208219e-02
-3.500000e+00    -1.025884e-02  -9.121493e-03  -1.162945e-02
-3.400000e+00    -9.851995e-03  -8.761942e-03  -1.117565e-02
-3.300000e+00    -9.445607e-03  -8.402721e-03  -1.072076e-02
-3.200000e+00    -9.038126e-03  -8.043376e-03  -1.026455e-02
-3.100000e+00    -8.630249e-03  -7.684355e-03  -9.807346e-03
-3.000000e+00    -8.222135e-03  -7.325866e-03  -9.349312e-03
-2.900000e+00    -7.813970e-03  -6.968079e-03  -8.890637e-03
-2.800000e+00    -7.405964e-03  -6.611187e-03  -8.431534e-03
-2.700000e+00    -6.998358e-03  -6.255407e-03  -7.972246e-03
-2.600000e+00    -6.591425e-03  -5.900980e-03  -7.513049e-03
-2.500000e+00    -6.185471e-03  -5.547317e-03  -7.054253e-03
-2.400000e+00    -5.780121e-03  -5.196272e-03  -6.596211e-03
-2.300000e+00    -5.377002e-03  -4.847473e-03  -6.139319e-03
-2.200000e+00    -4.976027e-03  -4.501285e-03  -5.684028e-03
-2.100000e+00    -4.577687e-03  -4.158121e-03  -5.230851e-03
-2.000000e+00    -4.182549e-03  -3.818441e-03  -4.780376e-03
-1.900000e+00    -3.791258e-03  -3.482759e-03  -4.333284e-03
-1.800000e+00    -3.404554e-03  -3.151647e-03  -3.890365e-03
-1.700000e+00    -3.023287e-03  -2.825747e-03  -3.452553e-03
-1.600000e+00    -2.651924e-03  -2.508933e-03  -3.020960e-03
-1.500000e+00    -2.285301e-03  -2.196140e-03  -2.596938e-03
-1.400000e+00    -1.927765e-03  -1.891073e-03  -2.182169e-03
-1.300000e+00    -1.581046e-03  -1.594814e-03  -1.778826e-03
-1.200000e+00    -1.247380e-03  -1.308662e-03  -1.389923e-03
-1.100000e+00    -9.299430e-04  -1.034268e-03  -1.020226e-03
-1.000000e+00    -6.341229e-04  -7.739377e-04  -6.804253e-04
-9.000000e-01    -3.734073e-04  -5.314374e-04  -4.079190e-04
-8.000000e-01    -1.882595e-04  -3.148208e-04  -2.482566e-04
-7.000000e-01    -8.992569e-05  -1.437787e-04  -1.161477e-04
-6.000000e-01    -2.883085e-05  -5.059341e-05  -3.531712e-05
-5.000000e-01    -4.366093e-06  -1.209760e-05  -4.247864e-06
-4.000000e-01    -1.696787e-07  -1.420163e-06  -6.767712e-08
-3.000000e-01    -3.717884e-09  -9.100830e-08  -6.174888e-10
-2.000000e-01    -1.180601e-10  -5.421862e-09  -1.070804e-10
-1.000000e-01    -3.947757e-11  -6.632333e-10  -9.067606e-11
0.000000e+00     -3.478771e-11  -3.947119e-10  -7.848142e-11
1.000000e-01     7.432504e-11   -3.724560e-10  -6.153530e-11
2.000000e-01     8.577693e-11   8.363419e-10   -5.129419e-11
3.000000e-01     9.777418e-11   9.177512e-10   -4.307301e-11
4.000000e-01     1.104098e-10   1.003501e-09   -3.516968e-11
5.000000e-01     1.237773e-10   1.093969e-09   -2.799247e-11
6.000000e-01     1.379717e-10   1.189497e-09   -2.142888e-11
7.000000e-01     1.530904e-10   1.290430e-09   -1.537197e-11
8.000000e-01     1.692341e-10   1.397125e-09   -9.720282e-12
9.000000e-01     1.865071e-10   1.509956e-09   -4.377842e-12
1.000000e+00     2.050186e-10   1.629315e-09   7.459746e-13
1.100000e+00     2.248837e-10   1.755616e-09   5.736572e-12
1.200000e+00     2.462236e-10   1.889293e-09   1.067446e-11
1.300000e+00     2.683435e-10   2.030807e-09   1.561164e-11
1.400000e+00     2.929592e-10   2.180644e-09   2.063231e-11
1.500000e+00     3.194598e-10   2.339321e-09   2.581753e-11
1.600000e+00     3.480036e-10   2.507383e-09   3.123182e-11
1.700000e+00     3.787611e-10   2.685412e-09   3.693733e-11
1.800000e+00     4.119166e-10   2.874023e-09   4.299466e-11
1.900000e+00     4.476690e-10   3.073871e-09   4.946374e-11
2.000000e+00     4.862339e-10   3.285652e-09   5.640496e-11
2.100000e+00     5.294119e-10   3.510107e-09   6.388025e-11
2.200000e+00     5.744498e-10   3.748026e-09   7.195438e-11
2.300000e+00     6.230694e-10   4.000251e-09   8.069614e-11
2.400000e+00     6.755675e-10   4.267685e-09   9.017964e-11
2.500000e+00     7.322653e-10   4.551309e-09   1.004856e-10
2.600000e+00     7.935110e-10   4.852213e-09   1.117028e-10
2.700000e+00     8.596811e-10   5.171705e-09   1.239290e-10
2.800000e+00     9.311838e-10   5.511806e-09   1.372723e-10
2.900000e+00     1.008461e-09   5.880745e-09   1.518523e-10
3.000000e+00     1.091991e-09   6.437081e-09   1.678016e-10
3.100000e+00     1.182294e-09   4.100000e-17   1.852668e-10
3.200000e+00     1.279940e-09   2.840000e-16   2.044105e-10
3.300000e+00     1.386018e-09   3.700000e-13   2.254124e-10
3.400000e+00     -1.310000e-17  -1.079600e-12  2.484715e-10
3.500000e+00     -1.280000e-17  1.641200e-11   2.738084e-10
3.600000e+00     -1.400000e-17  7.800920e-09   3.029797e-10
[POWER Clamp]
| Voltage        I(typ)         I(min)         I(max)
-3.600000e+00    2.466827e-02   2.379324e-02   2.632045e-02
-3.500000e+00    2.369776e-02   2.292125e-02   2.526261e-02
-3.400000e+00    2.273123e-02   2.205189e-02   2.420973e-02
-3.300000e+00    2.176881e-02   2.118522e-02   2.316186e-02
-3.200000e+00    2.081039e-02   2.031958e-02   2.211908e-02
-3.100000e+00    1.985615e-02   1.945595e-02   2.108160e-02
-3.000000e+00    1.890642e-02   1.859445e-02   2.004960e-02
-2.900000e+00    1.796149e-02   1.773517e-02   1.902325e-02
-2.800000e+00    1.702153e-02   1.687826e-02   1.800273e-02
-2.700000e+00    1.608669e-02   1.602383e-02   1.698823e-02
-2.600000e+00    1.515718e-02   1.517204e-02   1.597997e-02
-2.500000e+00    1.423320e-02   1.432302e-02   1.497813e-02
-2.400000e+00    1.331499e-02   1.347696e-02   1.398325e-02
-2.300000e+00    1.240280e-02   1.263446e-02   1.299592e-02
-2.200000e+00    1.149695e-02   1.179622e-02   1.201649e-02
-2.100000e+00    1.059776e-02   1.096258e-02   1.104537e-02
-2.000000e+00    9.705638e-03   1.013391e-02   1.008300e-02
-1.900000e+00    8.821053e-03   9.310659e-03   9.129911e-03
-1.800000e+00    7.944570e-03   8.493334e-03   8.186716e-03
-1.700000e+00    7.076888e-03   7.682544e-03   7.254175e-03
-1.600000e+00    6.218898e-03   6.879025e-03   6.333250e-03
-1.500000e+00    5.371775e-03   6.083689e-03   5.425220e-03
-1.400000e+00    4.537154e-03   5.297713e-03   4.531896e-03
-1.300000e+00    3.717465e-03   4.522667e-03   3.656079e-03
-1.200000e+00    2.916654e-03   3.760773e-03   2.802656e-03
-1.100000e+00    2.141995e-03   3.015392e-03   1.981806e-03
-1.000000e+00    1.409500e-03   2.292074e-03   1.224491e-03
-9.000000e-01    7.688205e-04   1.601072e-03   6.478992e-04
-8.000000e-01    3.500149e-04   9.644382e-04   3.670781e-04
-7.000000e-01    1.717255e-04   4.252689e-04   1.891318e-04
-6.000000e-01    7.291901e-05   1.297131e-04   7.526555e-05
-5.000000e-01    2.039672e-05   3.970202e-05   1.737432e-05
-4.000000e-01    2.174424e-06   9.276885e-06   9.243199e-07
-3.000000e-01    6.325677e-08   1.030557e-06   8.271169e-09
-2.000000e-01    2.885221e-09   6.907739e-08   4.217491e-10
-1.000000e-01    1.525145e-09   1.004801e-08   3.341362e-10
0.000000e+00     1.386018e-09   6.437081e-09   3.029797e-10
1.000000e-01     1.279940e-09   5.880745e-09   2.749917e-10
2.000000e-01     1.182294e-09   5.511806e-09   2.483161e-10
3.000000e-01     1.091991e-09   5.171705e-09   2.252720e-10
4.000000e-01     1.008461e-09   4.852213e-09   2.042838e-10
5.000000e-01     9.311838e-10   4.551309e-09   1.851524e-10
6.000000e-01     8.596811e-10   4.267685e-09   1.676982e-10
7.000000e-01     7.935110e-10   4.000251e-09   1.517589e-10
8.000000e-01     7.322654e-10   3.748026e-09   1.371879e-10
9.000000e-01     6.755675e-10   3.510107e-09   1.238528e-10
1.000000e+00     6.230694e-10   3.285652e-09   1.116339e-10
1.100000e+00     5.744498e-10   3.073871e-09   1.004232e-10
1.200000e+00     5.294119e-10   2.874023e-09   9.012285e-11
1.300000e+00     4.876817e-10   2.685412e-09   8.064419e-11
1.400000e+00     4.490060e-10   2.507383e-09   7.190647e-11
1.500000e+00     4.117781e-10   2.339321e-09   6.383548e-11
1.600000e+00     3.786330e-10   2.180644e-09   5.636244e-11
1.700000e+00     3.478850e-10   2.030807e-09   4.942269e-11
1.800000e+00     3.193499e-10   1.889293e-09   4.295431e-11
1.900000e+00     2.928571e-10   1.755616e-09   3.689695e-11
2.000000e+00     2.682483e-10   1.629315e-09   3.119072e-11
2.100000e+00     2.453764e-10   1.509956e-09   2.577513e-11
2.200000e+00     2.241038e-10   1.397125e-09   2.058811e-11
2.300000e+00     2.050186e-10   1.290430e-09   1.556517e-11
2.400000e+00     1.865071e-10   1.189497e-09   1.063866e-11
2.500000e+00     1.692341e-10   1.093969e-09   5.737278e-12
2.600000e+00     1.530904e-10   1.003501e-09   7.459712e-13
2.700000e+00     1.379717e-10   9.177512e-10   -4.377839e-12
2.800000e+00     1.237773e-10   8.363419e-10   -9.720279e-12
2.900000e+00     1.104098e-10   -3.724560e-10  -1.537197e-11
3.000000e+00     9.777418e-11   -3.947119e-10  -2.142888e-11
3.100000e+00     8.577693e-11   -1.760000e-18  -2.799247e-11
3.200000e+00     7.432504e-11   -1.924500e-15  -3.516968e-11
3.300000e+00     -3.478771e-11  -6.760476e-12  -4.307301e-11
3.400000e+00     8.000000e-21   1.797130e-11   -5.182041e-11
3.500000e+00     1.000002e-20   -4.347000e-11  -6.153530e-11
3.600000e+00     -9.999993e-20  -6.561190e-10  -7.927951e-11
[Ramp]
| variable       typ                        min                        max
dV/dt_r          1.192397e-01/1.545278e-10  7.057291e-02/2.359097e-10  1.865796e-01/1.157387e-10
dV/dt_f          1.194931e-01/1.307547e-10  7.074323e-02/2.076418e-10  1.808297e-01/9.599783e-11
R_load = 5.000000e+01
[End]
