// betaref behavioural model: VREF against temperature, supply and trim code, the supply current,
// the output resistance and the start from a supply ramp, at each process and resistor corner
`include "disciplines.vams"

// OpenVAF lists a bus port from index 0 up, whatever its declared range, while the block's subcircuit
// takes TRIM[3] first. The trim bits are therefore four ports with escaped names, in the block's order.
module betaref(VDD, VSS, VREF, \TRIM[3] , \TRIM[2] , \TRIM[1] , \TRIM[0] );
    inout VDD, VSS, VREF, \TRIM[3] , \TRIM[2] , \TRIM[1] , \TRIM[0] ;
    electrical VDD, VSS, VREF, \TRIM[3] , \TRIM[2] , \TRIM[1] , \TRIM[0] ;
    electrical start;

    // process: 0 tt, 1 ss, 2 ff, 3 sf, 4 fs; res: -1 low, 0 nominal, 1 high
    (* type="instance" *) parameter integer process = 0 from [0:4];
    (* type="instance" *) parameter integer res = 0 from [-1:1];
    // supply at which the part starts, and the width of that step
    parameter real vdd_on = 2.0 from (0:inf);
    parameter real vdd_step = 0.05 from (0:inf);

    // coefficients, set for the corner by the included file
    real a00, a01, a02, a10, a11, a12, a20, a21, a22, a30, a31, a32, a40, a41, a42, a50, a51, a52;
    real b0, b1, b2, b3, c0, c1;
    real i00, i01, i02, i10, i11, i12, i20, i21, i22, i30, i31, i32, i40, i41, i42, i50, i51, i52;
    real k0, k1, k2, k3, m0, m1;
    real r0, r1, r2, r3;
    real s00, s01, s02, s10, s11, s12, s20, s21, s22;

    real x, u, dv, code, vref_dc, idd_dc, rout, settle, on;

    analog begin
        `include "betaref_coefficients.va"

        // Temperature and supply are held at the ends of the characterised ranges, where the
        // polynomials would otherwise extrapolate.
        x = (min(max($temperature - 273.15, -40.0), 125.0) - 27.0) / 100.0;
        dv = min(max(V(VDD, VSS), 2.7), 3.6) - 3.3;

        code = 0.0;
        if (V(\TRIM[3] , VSS) > 0.5 * V(VDD, VSS)) code = code + 8.0;
        if (V(\TRIM[2] , VSS) > 0.5 * V(VDD, VSS)) code = code + 4.0;
        if (V(\TRIM[1] , VSS) > 0.5 * V(VDD, VSS)) code = code + 2.0;
        if (V(\TRIM[0] , VSS) > 0.5 * V(VDD, VSS)) code = code + 1.0;
        u = (code - 7.5) / 7.5;

        vref_dc = (a00 + u * (a01 + u * a02))
            + x * ((a10 + u * (a11 + u * a12))
            + x * ((a20 + u * (a21 + u * a22))
            + x * ((a30 + u * (a31 + u * a32))
            + x * ((a40 + u * (a41 + u * a42))
            + x * (a50 + u * (a51 + u * a52))))))
            + dv * (b0 + x * (b1 + x * (b2 + x * b3)) + dv * (c0 + x * c1));
        idd_dc = (i00 + u * (i01 + u * i02))
            + x * ((i10 + u * (i11 + u * i12))
            + x * ((i20 + u * (i21 + u * i22))
            + x * ((i30 + u * (i31 + u * i32))
            + x * ((i40 + u * (i41 + u * i42))
            + x * (i50 + u * (i51 + u * i52))))))
            + dv * (k0 + x * (k1 + x * (k2 + x * k3)) + dv * (m0 + x * m1));
        rout = r0 + x * (r1 + x * (r2 + x * r3));
        settle = (s00 + dv * (s01 + dv * s02))
            + x * ((s10 + dv * (s11 + dv * s12))
            + x * (s20 + dv * (s21 + dv * s22)));

        // start: a first-order lag that reaches 1 % of its end value at the fitted settling time
        // once the supply is above vdd_on
        on = 0.5 * (1.0 + tanh((V(VDD, VSS) - vdd_on) / vdd_step));
        I(start) <+ V(start) - on;
        I(start) <+ settle * 1e-6 / ln(100.0) * ddt(V(start));

        I(VDD, VSS) <+ idd_dc * 1e-6 * V(start);
        I(VREF, VSS) <+ (V(VREF, VSS) - vref_dc * V(start)) / (rout * 1e6);
    end
endmodule
