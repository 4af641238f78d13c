// peakrange-pa seen at its board pins (bond wires folded in), tx to ant, one range a parameter set

`include "constants.vams"
`include "disciplines.vams"

module peakrange_pa_model(tx, ant, vdd_pa, vdd_driver, ref);
    inout tx, ant, vdd_pa, vdd_driver, ref;
    electrical tx, ant, vdd_pa, vdd_driver, ref;

    // carrier and port resistances
    parameter real f0 = 2.4e9 from (0:inf);
    parameter real rin = 50 from (0:inf);
    parameter real rout = 50 from (0:inf);

    // stage 1: driver and interstage
    parameter real g1 = 4 from (0:inf);
    parameter real e1 = 1.1 from (0:inf);
    parameter real knee1 = 0.05 from (0:inf);
    parameter real vsat1 = 1.5 from (0:inf);
    parameter real p1 = 2 from (0:inf);

    // stage 2: power stage and output balun
    parameter real g2 = 4 from (0:inf);
    parameter real e2 = 1.1 from (0:inf);
    parameter real knee2 = 0.2 from (0:inf);
    parameter real vsat2 = 3 from (0:inf);
    parameter real p2 = 2 from (0:inf);

    // AM-PM, degrees
    parameter real theta0 = 0;
    parameter real c1_1 = 0;
    parameter real c2_1 = 0;
    parameter real c3_1 = 0;
    parameter real xp1 = 0.1 from (0:inf);
    parameter real c1_2 = 0;
    parameter real c2_2 = 0;
    parameter real c3_2 = 0;
    parameter real xp2 = 0.5 from (0:inf);

    // supply currents
    parameter real ipa0 = 0;
    parameter real ipa1 = 0;
    parameter real ipa2 = 0;
    parameter real ipak = 1e-3 from (0:inf);
    parameter real idrv0 = 0;
    parameter real idrv1 = 0;
    parameter real idrv2 = 0;
    parameter real idrvk = 1e-3 from (0:inf);

    // squared amplitude floor, 1 uV
    localparam real floor2 = 1e-12;

    real v, q, a2, a, gain1, ag2, ag, gain2, phi, emf;

    // Rapp gain with small-signal expansion, from the squared input amplitude
    analog function real stage_gain;
        input x2, g, e, knee, vsat, p;
        real x2, g, e, knee, vsat, p, u;
        begin
            u = x2 / (knee * knee);
            stage_gain = g * (1 + e * u) / (1 + u)
                / pow(1 + pow(g * g * x2 / (vsat * vsat), p), 1 / (2 * p));
        end
    endfunction

    // phase shift in degrees, from the squared input amplitude: a cubic in w
    analog function real stage_phase;
        input x2, c1, c2, c3, xp;
        real x2, c1, c2, c3, xp, w;
        begin
            w = x2 / (x2 + xp * xp);
            stage_phase = w * (c1 + w * (c2 + w * c3));
        end
    endfunction

    analog begin
        // input
        v = V(tx, ref);
        I(tx, ref) <+ v / rin;

        // The quadrature signal q is the input advanced by 90 degrees at f0, so
        // v^2 + q^2 gives the envelope at every instant with no filter delay.
        q = ddt(v) / (2 * `M_PI * f0);
        a2 = v * v + q * q + floor2;
        a = sqrt(a2);

        // two stages
        gain1 = stage_gain(a2, g1, e1, knee1, vsat1, p1);
        ag2 = a2 * gain1 * gain1;
        ag = a * gain1;
        gain2 = stage_gain(ag2, g2, e2, knee2, vsat2, p2);

        // phase
        phi = (theta0 + stage_phase(a2, c1_1, c2_1, c3_1, xp1) + stage_phase(ag2, c1_2, c2_2, c3_2, xp2)) * `M_PI / 180;

        // output, Thevenin source behind rout
        emf = gain1 * gain2 * (v * cos(phi) + q * sin(phi));
        I(ant, ref) <+ (V(ant, ref) - emf) / rout;

        // Supply currents are DC figures at the corner's own supply and do not follow V(vdd_pa) or V(vdd_driver).
        // The knee k makes a class-AB current that starts flat at idle and rises linearly once x >> k.
        I(vdd_pa, ref) <+ ipa0 + ipa1 * ag2 / sqrt(ag2 + ipak * ipak) + ipa2 * ag2;
        I(vdd_driver, ref) <+ idrv0 + idrv1 * a2 / sqrt(a2 + idrvk * idrvk) + idrv2 * a2;
    end
endmodule
