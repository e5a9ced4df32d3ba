module phemul_pump(up, upb, dn, dnb, en, trim4, trim3, trim2, trim1, trim0, ipump, vctrl, vdd, vss);
    inout up, upb, dn, dnb, en, trim4, trim3, trim2, trim1, trim0, ipump, vctrl, vdd, vss;
    electrical up, upb, dn, dnb, en, trim4, trim3, trim2, trim1, trim0, ipump, vctrl, vdd, vss;

    parameter real up_current = 20e-6 from (0:inf);
    parameter real dn16_current = 20.16e-6 from (0:inf);   // DN at trim code 16
    parameter real trim_step = 0.016 from (-1:1);          // DN change per code, share of dn16_current
    parameter real leakage = 8e-12;                        // into vctrl with en low
    parameter real headroom = 0.15 from (0:inf);           // compliance near the rails, volts
    parameter real bias_current = 20e-6 from (0:inf);      // ipump current at which the currents hold
    parameter real diode_resistance = 35e3 from (0:inf);

    localparam real width_share = 0.05;
    localparam real knee = 0.1;

    real supply, half, width, scale, code, on, up_on, dn_on, margin;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;
        width = width_share * max(supply, 0.5);

        // REFERENCE
        // Both currents follow the bias current drawn from ipump.
        I(ipump, vss) <+ V(ipump, vss) / diode_resistance;
        scale = V(ipump, vss) / diode_resistance / bias_current;

        // LOGIC INPUTS
        code = 16 * `LEVEL(V(trim4, vss), half, width) + 8 * `LEVEL(V(trim3, vss), half, width)
             + 4 * `LEVEL(V(trim2, vss), half, width) + 2 * `LEVEL(V(trim1, vss), half, width)
             + `LEVEL(V(trim0, vss), half, width);
        on = `LEVEL(V(en, vss), half, width);

        // Each pair of switches conducts by the mean of its true and
        // complement inputs.
        up_on = (`LEVEL(V(up, vss), half, width) + 1 - `LEVEL(V(upb, vss), half, width)) / 2;
        dn_on = (`LEVEL(V(dn, vss), half, width) + 1 - `LEVEL(V(dnb, vss), half, width)) / 2;

        // SWITCHED CURRENTS
        I(vdd, vctrl) <+ up_current * scale * on * up_on * tanh(V(vdd, vctrl) / headroom);
        I(vctrl, vss) <+ dn16_current * (1 + trim_step * (code - 16)) * scale * on * dn_on * tanh(V(vctrl, vss) / headroom);

        // LEAKAGE
        // It fades within a tenth of a volt of the rail it flows towards, as
        // the junctions that carry it do.
        if (leakage > 0)
            margin = tanh(V(vdd, vctrl) / knee);
        else
            margin = tanh(V(vctrl, vss) / knee);
        I(vss, vctrl) <+ leakage * (1 - on) * margin;
    end
endmodule
