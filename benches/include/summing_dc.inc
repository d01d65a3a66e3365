* DC path of the summing node for AC and noise analyses of the amplify phase
* The summing node holds charge in phi2 and has no DC path. A 1 TH inductor from out sets its
* operating point at the output's, as the reset phase does, and opens above a fraction of a
* hertz; a resistor large enough for that would let the junction leakage on x at 125 C pull
* the operating point away.
ldcx out xamp.x 1e12
