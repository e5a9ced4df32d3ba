module phemul_filter(vctrl, vpre, preset, vss);
    inout vctrl, vpre, preset, vss;
    electrical vctrl, vpre, preset, vss;

    parameter real capacitance = 0.5e-12 from (0:inf);
    parameter real preset_resistance = 1e3 from (0:inf);
    parameter real threshold = 0.9;                        // preset level that half closes the switch
    parameter real leakage = 0;                            // into vctrl

    analog begin
        I(vctrl, vss) <+ capacitance * ddt(V(vctrl, vss));
        I(vpre, vctrl) <+ `LEVEL(V(preset, vss), threshold, 0.02) * V(vpre, vctrl) / preset_resistance;
        I(vss, vctrl) <+ leakage;
    end
endmodule
