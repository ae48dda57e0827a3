// papyx ring oscillator model
`include "constants.vams"
`include "disciplines.vams"

// The frequency arrives as a voltage, fghz volts for fghz GHz, so the band table stays in the
// netlist. The node ph holds the phase in cycles less fnom*t, charged by f - fnom amperes on
// 1 F, because OpenVAF has no idtmod and a node that grows by 6,000 V a microsecond loses its
// precision to the relative tolerance. At the operating point a 1 pS anchor holds ph at ph0,
// the restart phase. The taps sit low while the ring is off.
module vco_beh(en, fghz, p0, p1, p2, vdd, vss);
    input en, fghz;
    output p0, p1, p2;
    inout vdd, vss;
    electrical en, fghz, p0, p1, p2, vdd, vss;
    electrical ph;

    parameter real fnom = 6.22e9 from (0:inf);
    parameter real fmin = 1.0e9 from (0:inf);
    parameter real fmax = 12.0e9 from (0:inf);
    parameter real ph0  = 0.0;
    parameter real a    = 3.0 from (0:inf);
    parameter real gph  = 1.0e-12 from (0:inf);

    real f, run, vs, cycles;

    analog begin
        f = min(max(1.0e9*V(fghz, vss), fmin), fmax);

        // run while enabled, frozen otherwise
        run = min(max(V(en, vss)/V(vdd, vss), 0.0), 1.0);
        if ($abstime <= 0.0)
            run = 0.0;

        I(ph) <+ ddt(V(ph));
        I(ph) <+ -run*(f - fnom);
        I(ph) <+ gph*(V(ph) - ph0);

        // three taps 120 degrees apart
        cycles = V(ph) + fnom*$abstime;
        vs = 0.5*V(vdd, vss);
        V(p0, vss) <+ vs*(1.0 + run*tanh(a*sin(`M_TWO_PI*cycles)) - (1.0 - run));
        V(p1, vss) <+ vs*(1.0 + run*tanh(a*sin(`M_TWO_PI*(cycles - 1.0/3.0))) - (1.0 - run));
        V(p2, vss) <+ vs*(1.0 + run*tanh(a*sin(`M_TWO_PI*(cycles - 2.0/3.0))) - (1.0 - run));
    end
endmodule
