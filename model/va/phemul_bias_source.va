module phemul_bias_source(en, ipump, idl, vpre, vdd, vss);
    inout en, ipump, idl, vpre, vdd, vss;
    electrical en, ipump, idl, vpre, vdd, vss, settled;

    parameter real current = 20e-6 from (0:inf);           // out of ipump and out of idl
    parameter real vpre_level = 1.2 from (0:inf);
    parameter real vpre_resistance = 2e3 from (0:inf);
    parameter real settling = 10e-9 from (0:inf);          // time constant after en

    localparam real knee = 0.2;

    real supply;

    analog begin
        supply = V(vdd, vss);

        // START-UP
        // settled follows en, 0 to 1, with the settling time constant.
        I(settled, vss) <+ V(settled, vss) - `LEVEL(V(en, vss), supply / 2, 0.05 * max(supply, 0.5));
        I(settled, vss) <+ settling * ddt(V(settled, vss));

        // OUTPUTS
        I(vdd, ipump) <+ current * V(settled, vss) * tanh(V(vdd, ipump) / knee);
        I(vdd, idl) <+ current * V(settled, vss) * tanh(V(vdd, idl) / knee);
        I(vpre, vss) <+ (V(vpre, vss) - vpre_level * V(settled, vss)) / vpre_resistance;
    end
endmodule
