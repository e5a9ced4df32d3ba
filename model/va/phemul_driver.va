module phemul_driver(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;

    // in is a level from 0 to 1 against ground, as an XSPICE dac_bridge
    // gives it, and out that share of the supply.
    parameter real output_resistance = 10 from (0:inf);

    analog begin
        I(out, vss) <+ (V(out, vss) - V(in) * V(vdd, vss)) / output_resistance;
    end
endmodule
