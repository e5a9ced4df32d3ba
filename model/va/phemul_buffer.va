module phemul_buffer(in, en, out, vdd, vss);
    inout in, en, out, vdd, vss;
    electrical in, en, out, vdd, vss, node;

    parameter real delay = 50e-12 from (0:inf);            // in to node, both at half the supply
    parameter real node_cap = 10e-15 from (0:inf);
    parameter real output_resistance = 100 from (0:inf);

    // SWITCHING SHAPE
    // The ring's stages have the same shape, so the same correction holds
    // for an input edge like the ring's own.
    localparam real width_share = 0.1;
    localparam real knee_share = 0.03;
    localparam real shape = 1.0954;
    localparam real hold = 1e-9;

    real supply, half, width, knee, current, drive;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;
        width = width_share * max(supply, 0.5);
        knee = knee_share * max(supply, 0.5);
        current = shape * node_cap * supply / (2 * delay);

        // AND OF INPUT AND ENABLE
        drive = `LEVEL(V(in, vss), half, width) * `LEVEL(V(en, vss), half, width);
        I(vdd, node) <+ current * drive * tanh(V(vdd, node) / knee);
        I(node, vss) <+ current * (1 - drive) * tanh(V(node, vss) / knee);
        I(node, vss) <+ node_cap * ddt(V(node, vss)) + hold * V(node, vss);

        // OUTPUT
        // out follows node through output_resistance without loading it.
        I(out, vss) <+ (V(out, vss) - V(node, vss)) / output_resistance;
    end
endmodule
