`include "constants.vams"
`include "disciplines.vams"

module norcab(avdd, vss, vbg, t4, t3, t2, t1, t0, half, swap);
    inout avdd, vss, vbg;
    input t4, t3, t2, t1, t0, half, swap;
    electrical avdd, vss, vbg, t4, t3, t2, t1, t0, half, swap;

    // core; the defaults are the typical corner's fit by the model bench (signoff sim model --corner tt,
    // core extracted, 2026-12-25), and gain is the drawn R2/R1
    parameter real tnom = 27.0;
    parameter real vbe0 = 0.66299 from (0.3:1.0);
    parameter real vg = 1.03509 from (0.8:1.6);
    parameter real xti = -0.2441 from [-10:20];
    parameter real gain = 3.75 from (0:10);
    parameter real tnf = -2.963e-4;
    parameter real ratio = 8.0 from (1:inf);
    parameter real tcr = 3.1e-3;
    parameter real tcr2 = 0.3e-6;

    // trim
    parameter real lsb = 5.172e-4 from [0:0.01);
    parameter real balance = 16.0;
    parameter real offset = 0.0 from (-0.1:0.1);

    // supply
    parameter real vnom = 3.3 from (0:inf);
    parameter real psr = 1.6e-6;
    parameter real von = 2.0;
    // both supplies after calibration at tt, from the powerup bench
    parameter real isupply = 38e-6 from [0:inf);
    parameter real rout = 10.0 from (0:inf);

    // logic inputs
    parameter real vlogic = 0.6;
    parameter real vsmooth = 0.02 from (0:inf);

    // mismatch of one part
    parameter real dq1 = 0.0 from (-0.5:0.5);
    parameter real dq2 = 0.0 from (-0.5:0.5);
    parameter real dmirror = 0.0 from (-0.1:0.1);
    parameter real dres = 0.0 from (-0.1:0.1);

    real t, t0k, dt, vt, vt0;
    real code, side_a, side_b, k, n, nf, dv, dv0, current, vbe2, vref, supply, on;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog begin
        t = $temperature;
        t0k = tnom + `P_CELSIUS0;
        dt = t - t0k;
        vt = `P_K * t / `P_Q;
        vt0 = `P_K * t0k / `P_Q;

        // mirror ratio I1/I2 from the code and the state
        code = 16.0 * level(V(t4, vss), vlogic, vsmooth) + 8.0 * level(V(t3, vss), vlogic, vsmooth)
              + 4.0 * level(V(t2, vss), vlogic, vsmooth) + 2.0 * level(V(t1, vss), vlogic, vsmooth)
              + level(V(t0, vss), vlogic, vsmooth) + 0.5 * level(V(half, vss), vlogic, vsmooth);
        side_a = 1.0 + offset + dmirror + lsb * code;
        side_b = 1.0 + lsb * balance;
        k = side_a / side_b + level(V(swap, vss), vlogic, vsmooth) * (side_b / side_a - side_a / side_b);

        // ptat term across R1
        n = ratio * (1.0 + dq1) / (1.0 + dq2);
        nf = 1.0 + tnf * dt;
        dv = nf * vt * ln(n / k);
        dv0 = vt0 * ln(ratio);

        // vbe of Q2 at its own current, which is dv / (R1 k)
        current = (dv / k) / dv0 / (1.0 + tcr * dt + tcr2 * dt * dt);
        vbe2 = vg - (vg - vbe0) * t / t0k - xti * vt * ln(t / t0k) + nf * vt * ln(current / (1.0 + dq2));

        vref = vbe2 + gain * (1.0 + dres) * dv * (1.0 + 1.0 / k);

        // supply
        supply = V(avdd, vss);
        on = level(supply, von, 0.1);
        vref = on * (vref + psr * (supply - vnom));

        I(vbg, vss) <+ (V(vbg, vss) - vref) / rout;
        I(avdd, vss) <+ on * isupply;
    end
endmodule
