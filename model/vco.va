// Behavioural oscillator with feedback divider
`include "constants.vams"
`include "disciplines.vams"

module nq_vco(vctrl, osc, fb, theta);
    input vctrl;
    output osc, fb, theta;
    electrical vctrl, osc, fb, theta, excess;

    // fitted tuning curve, f = a0 + a1*dv + a2*dv^2 with dv = vctrl - vmid
    parameter real a0 = 5.2e9 from (0:inf);
    parameter real a1 = -250e6;
    parameter real a2 = 0;
    parameter real vmid = 0.6;

    // division and feedback timing
    parameter real fref = 200e6 from (0:inf);
    parameter integer ndiv = 26 from [1:inf);
    parameter real div_delay = 0 from [0:inf);
    parameter real fb_rise = 1e-9;
    parameter real width = 0.03 from (0:1];

    // output levels
    parameter real vdd = 1.2 from (0:inf);
    parameter real rout = 50 from (0:inf);

    real fnom, dv, frequency, start, phase, fb_phase;

    analog begin
        fnom = ndiv * fref;
        dv = V(vctrl) - vmid;
        frequency = a0 + a1 * dv + a2 * dv * dv;

        // integrate the excess phase, 1 V a cycle
        // The operating point pins the node to zero, because an integrator alone
        // leaves it floating at DC.
        if ($abstime <= 0)
            I(excess) <+ V(excess);
        else
            I(excess) <+ 1e-9 * (ddt(V(excess)) - (frequency - fnom));

        // place an oscillator rising edge div_delay ahead of fb_rise
        start = -fnom * (fb_rise - div_delay);
        phase = fnom * $abstime + start + V(excess);
        fb_phase = (phase - fnom * div_delay) / ndiv;

        // drive the outputs
        I(osc) <+ (V(osc) - 0.5 * vdd * (1 + sin(2 * `M_PI * phase))) / rout;
        I(fb) <+ (V(fb) - 0.5 * vdd * (1 + tanh(sin(2 * `M_PI * fb_phase) / width))) / rout;
        I(theta) <+ (V(theta) - V(excess)) / rout;
    end
endmodule
