// Behavioural loop filter
`include "disciplines.vams"

module nq_filter(vctrl);
    inout vctrl;
    electrical vctrl, plate;

    parameter real r1 = 9e3 from (0:inf);
    parameter real c1 = 27e-12 from (0:inf);
    parameter real c2 = 1.8e-12 from (0:inf);
    parameter real v0 = 0.6;

    analog begin
        // hold both capacitors at v0 in the operating point
        // The capacitors alone leave vctrl floating at DC, so the transient
        // would otherwise start from wherever the solver lands.
        if ($abstime <= 0) begin
            I(vctrl) <+ V(vctrl) - v0;
            I(plate) <+ V(plate) - v0;
        end else begin
            I(vctrl) <+ ddt(c2 * V(vctrl));
            I(plate) <+ ddt(c1 * V(plate));
        end
        I(vctrl, plate) <+ V(vctrl, plate) / r1;
    end
endmodule
