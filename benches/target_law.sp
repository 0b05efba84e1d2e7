* Molvane target law of the auxiliary's quiescent current, for the benches
* The replica's sense resistor is rppd and its reference rsil, so the
* auxiliary's target current follows the ratio of the two kit types'
* temperature coefficients (rsil 3100 ppm/K and 0.3 ppm/K2, rppd 170 ppm/K
* and 0.4 ppm/K2): 0.8 mA at 27 C, 0.80 times that at -40 C and 1.28 times
* at 125 C. The error is taken against this stated law, never against a
* value fitted per corner. Blaw only computes the law for the bench and
* touches no node of the IP.
Blaw law 0 V = (1 + 3100e-6*(temper-27) + 0.3e-6*(temper-27)^2) / (1 + 170e-6*(temper-27) + 0.4e-6*(temper-27)^2)
Rlaw law 0 1meg
