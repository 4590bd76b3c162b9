// The variable capacitor of the forum thread on transistor gate capacitance.
`include "constants.vams"
`include "disciplines.vams"

module thread_capacitor(p, n);
    inout p, n;
    electrical p, n;

    parameter real c0 = 0.4290956e-15;
    parameter real c1 = 0.50833231e-15;

    analog begin
        // charge whose dQ/dV is C(V) = c0 + c1 tanh(V) (thread replies 2 and 4)
        I(p, n) <+ ddt(c0 * V(p, n) + c1 * ln(cosh(V(p, n))));
    end
endmodule
