// fda_core macromodel, parameters fitted per corner by benches/model.py

`include "constants.vams"
`include "disciplines.vams"

module fda_core(inp, inn, outp, outn, vocm, ibias, vdd, vss);
    inout inp, inn, outp, outn, vocm, ibias, vdd, vss;
    electrical inp, inn, outp, outn, vocm, ibias, vdd, vss;

    // differential path states: dominant pole, then the Miller pair with its zero
    electrical dm1, dm2, dm2rate;
    // common-mode loop states: dominant pole, three doublets, the high-frequency pair
    electrical cm1, cm2, cm3, cm5, cm4, cm4rate;

    // input
    parameter real cin_ground = 1p from [0:inf);
    parameter real cin_across = 0;
    parameter real vin_cm = 0.9;
    parameter real vos = 0;
    parameter real vlin = 0.1 from (0:inf);

    // differential gain A(s) = a0 (1 + s/wz) / ((1 + s/wp1)(1 + s/(q wn) + (s/wn)^2))
    parameter real a0 = 1000 from (0:inf);
    parameter real fp1 = 100k from (0:inf);
    parameter real fz = 100M exclude 0;
    parameter real fn = 200M from (0:inf);
    parameter real qn = 0.7 from (0:inf);

    // per-half second and third order in the half's own signal u, taken from a DC sweep
    // with the CM loop closed: out = u + a2 u^2 + a3 u^3, u = +y/2 for outp and -y/2 for outn
    parameter real a2p = 0;
    parameter real a3p = 0;
    parameter real a2n = 0;
    parameter real a3n = 0;

    // cross-gains of an unbalanced amplifier
    parameter real acd = 0;
    parameter real ldc = 0;
    parameter real acc = 0;

    // common-mode loop T(s) = t0 (1 + s/wcz1)(1 + s/wcz2)(1 + s/wcz3) / ((1 + s/wcp1)(1 + s/wcp2)(1 + s/wcp3)(1 + s/wcp4)(1 + s/(qc wcn) + (s/wcn)^2))
    parameter real t0 = 1000 from (0:inf);
    parameter real fcp1 = 30k from (0:inf);
    parameter real fcp2 = 1M from (0:inf);
    parameter real fcz1 = 2M exclude 0;
    parameter real fcp3 = 10M from (0:inf);
    parameter real fcz2 = 20M exclude 0;
    parameter real fcp4 = 200M from (0:inf);
    parameter real fcz3 = 200M exclude 0;
    parameter real fcn = 200M from (0:inf);
    parameter real qc = 0.7 from (0:inf);
    parameter real vcm_rest = 0.9;
    parameter real vcm_offset = 0;

    // swing: linear to ylin differential, then a smooth approach to ymax
    parameter real ylin = 0.9 from (0:inf);
    parameter real ymax = 1.4 from (0:inf);

    // pins and supply
    parameter real rout = 1 from (0:inf);
    parameter real rvocm = 250k from (0:inf);
    parameter real vbias = 0.7 from (0:inf);
    parameter real ibias_nominal = 20u from (0:inf);
    parameter real iq = 1.4m from [0:inf);

    real vid, vic, drive, state, leak, y, u, even, sense, error, centre, clamp;
    real second, third;
    real tp1, tz, tn, tcp1, tcp2, tcp3, tcp4, tcz1, tcz2, tcz3, tcn;

    // linear up to knee, then tanh towards limit
    analog function real soft_clip;
        input x, knee, limit;
        real x, knee, limit, magnitude;
        begin
            magnitude = abs(x);
            if (magnitude <= knee)
                soft_clip = x;
            else if (x > 0)
                soft_clip = knee + (limit - knee) * tanh((magnitude - knee) / (limit - knee));
            else
                soft_clip = -(knee + (limit - knee) * tanh((magnitude - knee) / (limit - knee)));
        end
    endfunction

    analog begin
        tp1 = 1 / (`M_TWO_PI * fp1);
        tz = 1 / (`M_TWO_PI * fz);
        tn = 1 / (`M_TWO_PI * fn);
        tcp1 = 1 / (`M_TWO_PI * fcp1);
        tcp2 = 1 / (`M_TWO_PI * fcp2);
        tcp3 = 1 / (`M_TWO_PI * fcp3);
        tcz1 = 1 / (`M_TWO_PI * fcz1);
        tcz2 = 1 / (`M_TWO_PI * fcz2);
        tcp4 = 1 / (`M_TWO_PI * fcp4);
        tcz3 = 1 / (`M_TWO_PI * fcz3);
        tcn = 1 / (`M_TWO_PI * fcn);

        // input capacitance, neutralizers in
        I(inp, vss) <+ ddt(cin_ground * V(inp, vss));
        I(inn, vss) <+ ddt(cin_ground * V(inn, vss));
        I(inp, inn) <+ ddt(cin_across * V(inp, inn));

        vid = V(inp, inn);
        vic = (V(inp, vss) + V(inn, vss)) / 2 - vin_cm;

        // input pair in weak inversion: the tail current bounds the drive, which sets the slew rate
        drive = vlin * tanh((vid - vos + acd * vic) / vlin);

        // Dominant pole. The halves' odd parts and the difference of their even parts bend the
        // leak of this node, as the output stage's conductance does, so the DC transfer is the
        // swept one and the bend fades above the pole as it does on the transistors.
        second = (a2p - a2n) / 4;
        third = (a3p + a3n) / 8;
        state = V(dm1, vss);
        leak = state - second * state * state + (2 * second * second - third) * state * state * state;
        clamp = state - soft_clip(state, 1.5 * ymax, 2 * ymax);
        I(dm1, vss) <+ leak - a0 * drive + 1e3 * clamp + ddt(tp1 * state);

        // Miller pair and nulling-resistor zero
        I(dm2rate, vss) <+ V(dm2rate, vss) - ddt(tn * V(dm2, vss));
        I(dm2, vss) <+ V(dm2, vss) + V(dm2rate, vss) / qn + ddt(tn * V(dm2rate, vss)) - V(dm1, vss) - ddt(tz * V(dm1, vss));
        y = soft_clip(V(dm2, vss), ylin, ymax);

        // the halves' common part, which the CMFB does not sense
        u = y / 2;
        even = (a2p + a2n) / 2 * u * u + (a3p - a3n) / 2 * u * u * u;

        // common-mode loop around vocm, which senses the leak of the differential signal
        centre = vcm_rest + V(cm4, vss);
        sense = centre + ldc * y;
        error = V(vocm, vss) + vcm_offset - sense + acc * vic;
        clamp = V(cm1, vss) - soft_clip(V(cm1, vss), 1, 2);
        I(cm1, vss) <+ V(cm1, vss) - t0 * error + 1e3 * clamp + ddt(tcp1 * V(cm1, vss));
        I(cm2, vss) <+ V(cm2, vss) + ddt(tcp2 * V(cm2, vss)) - V(cm1, vss) - ddt(tcz1 * V(cm1, vss));
        I(cm3, vss) <+ V(cm3, vss) + ddt(tcp3 * V(cm3, vss)) - V(cm2, vss) - ddt(tcz2 * V(cm2, vss));
        I(cm4rate, vss) <+ V(cm4rate, vss) - ddt(tcn * V(cm4, vss));
        I(cm5, vss) <+ V(cm5, vss) + ddt(tcp4 * V(cm5, vss)) - V(cm3, vss) - ddt(tcz3 * V(cm3, vss));
        I(cm4, vss) <+ V(cm4, vss) + V(cm4rate, vss) / qc + ddt(tcn * V(cm4rate, vss)) - V(cm5, vss);

        // outputs, the differential signal leaking ldc into both
        I(outp, vss) <+ (V(outp, vss) - centre - u - even - ldc * y) / rout;
        I(outn, vss) <+ (V(outn, vss) - centre + u - even - ldc * y) / rout;

        // pins
        I(vdd, vocm) <+ V(vdd, vocm) / rvocm;
        I(ibias, vss) <+ ibias_nominal * V(ibias, vss) / vbias;
        I(vdd, vss) <+ iq;
    end
endmodule
