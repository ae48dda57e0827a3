// papyx loop filter model
`include "constants.vams"
`include "disciplines.vams"

// R1 in series with C1, the pair across C2. The C1 node is a port so that the preset can
// charge both capacitors.
module lf_beh(vctl, mid, vss);
    inout vctl, mid, vss;
    electrical vctl, mid, vss;

    parameter real R1 = 2.8e3  from (0:inf);
    parameter real C1 = 38e-12 from (0:inf);
    parameter real C2 = 1.52e-12 from (0:inf);

    analog begin
        I(vctl, vss) <+ C2*ddt(V(vctl, vss));
        I(vctl, mid) <+ V(vctl, mid)/R1;
        I(vctl, mid) <+ white_noise(4.0*`P_K*$temperature/R1, "R1");
        I(mid, vss)  <+ C1*ddt(V(mid, vss));
    end
endmodule
