// Default fit of the model's terms at each corner, written by model/fit.tcl from the
// block benches (make -f model/model.mk model-parameters); do not edit.

task automatic default_fit(input string corner);
  if (corner == "tt") begin
    set_term("REQUEST", 1.601748e-01, 4.720000e-01, 1.927471e+00);
    set_term("ACK", 1.733402e-01, 4.860000e-01, 1.895816e+00);
    set_term("CLOSE", 3.457813e-01, 4.980000e-01, 1.801290e+00);
    set_term("PRE_ON", 1.329082e-01, 5.090000e-01, 1.845217e+00);
    set_term("RELEASE", 2.112080e-01, 4.900000e-01, 1.909119e+00);
    set_term("WSTART", 1.583174e-01, 4.900000e-01, 1.870438e+00);
    set_term("PULSE_ON", 2.453260e-01, 4.890000e-01, 1.872288e+00);
    set_term("PULSE_OFF", 2.463573e-01, 4.930000e-01, 1.858785e+00);
    set_term("WPRE_ON", 2.633400e-01, 5.080000e-01, 1.795960e+00);
    set_term("READBACK", 2.812351e-01, 4.750000e-01, 1.978271e+00);
    set_term("WACK", 2.652400e-01, 4.780000e-01, 1.930621e+00);
    set_term("WCLOSE", 2.996800e-01, 4.700000e-01, 1.955387e+00);
    set_term("WPRE_END", 1.327097e-01, 5.100000e-01, 1.840355e+00);
    set_term("WRELEASE", 2.220263e-01, 5.110000e-01, 1.828018e+00);
    set_term("WORDLINE", 1.288310e-01, 4.660000e-01, 2.053384e+00);
    set_term("TREE", 2.389608e-01, 4.680000e-01, 2.081211e+00);
    set_term("PDONE_READ", 2.496099e-01, 4.880000e-01, 1.985068e+00);
    set_term("WLUP", 2.061173e-01, 4.990000e-01, 1.869241e+00);
    set_term("WLDN", 2.522556e-01, 4.860000e-01, 1.885922e+00);
    set_term("WEBUF", 8.339912e-02, 4.550000e-01, 2.045749e+00);
    set_term("DRIVE_TREE", 2.328839e-01, 5.050000e-01, 1.836836e+00);
    set_term("PREBUF", 2.425595e-01, 5.150000e-01, 1.896063e+00);
    set_term("CELL", 1.323621e+02, 5.100000e-01, 1.703167e+00);
    set_term("DRIVE", 4.061223e+02, 5.430000e-01, 1.663515e+00);
    set_term("PRE", 1.543345e+02, 4.690000e-01, 1.725693e+00);
    set_term("CBL", 2.061590e+01, 2.633908e+00, 0.000000e+00);
    set_term("VR", 4.212794e-01, -6.167986e-02, 0.000000e+00);
    set_term("VPDONE", 1.042200e+00, -7.274398e-02, 0.000000e+00);
  end else if (corner == "ss") begin
    set_term("REQUEST", 1.530386e-01, 5.370000e-01, 1.959575e+00);
    set_term("ACK", 1.692294e-01, 5.590000e-01, 1.889633e+00);
    set_term("CLOSE", 3.462874e-01, 5.650000e-01, 1.821504e+00);
    set_term("PRE_ON", 1.356243e-01, 5.490000e-01, 2.006329e+00);
    set_term("RELEASE", 2.081858e-01, 5.600000e-01, 1.908685e+00);
    set_term("WSTART", 1.537081e-01, 5.520000e-01, 1.888402e+00);
    set_term("PULSE_ON", 2.469914e-01, 5.440000e-01, 1.941506e+00);
    set_term("PULSE_OFF", 2.481280e-01, 5.460000e-01, 1.960759e+00);
    set_term("WPRE_ON", 2.682420e-01, 5.480000e-01, 1.942534e+00);
    set_term("READBACK", 2.727676e-01, 5.350000e-01, 2.021553e+00);
    set_term("WACK", 2.659634e-01, 5.410000e-01, 1.964323e+00);
    set_term("WCLOSE", 2.966627e-01, 5.360000e-01, 1.992396e+00);
    set_term("WPRE_END", 1.355906e-01, 5.490000e-01, 2.005947e+00);
    set_term("WRELEASE", 2.214825e-01, 5.740000e-01, 1.899969e+00);
    set_term("WORDLINE", 1.351968e-01, 5.230000e-01, 2.128263e+00);
    set_term("TREE", 2.471994e-01, 5.110000e-01, 2.275197e+00);
    set_term("PDONE_READ", 2.612880e-01, 5.370000e-01, 2.092201e+00);
    set_term("WLUP", 2.174837e-01, 5.280000e-01, 2.059868e+00);
    set_term("WLDN", 2.615308e-01, 5.410000e-01, 1.984681e+00);
    set_term("WEBUF", 8.340979e-02, 5.340000e-01, 2.027301e+00);
    set_term("DRIVE_TREE", 2.462977e-01, 5.660000e-01, 1.825452e+00);
    set_term("PREBUF", 2.735199e-01, 5.160000e-01, 2.228237e+00);
    set_term("CELL", 1.440629e+02, 5.920000e-01, 1.649400e+00);
    set_term("DRIVE", 3.839778e+02, 5.610000e-01, 1.746776e+00);
    set_term("PRE", 1.575455e+02, 5.350000e-01, 1.786610e+00);
    set_term("CBL", 1.946040e+01, 3.691063e+00, 0.000000e+00);
    set_term("VR", 4.234957e-01, -4.094828e-02, 0.000000e+00);
    set_term("VPDONE", 1.068274e+00, -8.432700e-02, 0.000000e+00);
  end else $fatal(1, "wattsi_model: no fit at corner %s", corner);
endtask
