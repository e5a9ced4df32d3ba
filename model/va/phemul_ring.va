module phemul_ring(ref, sel, selb, vctrl, idl, stop, band2, band1, band0, mux, d1, d2, fb, vdd, vss);
    inout ref, sel, selb, vctrl, idl, stop, band2, band1, band0, mux, d1, d2, fb, vdd, vss;
    electrical ref, sel, selb, vctrl, idl, stop, band2, band1, band0, mux, d1, d2, fb, vdd, vss;
    electrical wake;                                    // wake-up memory r, 0 to 1 V
    electrical bias;                                    // stage bias after stop, 0 to 1 V

    // RING CURVE (HZ), fB_K IN BAND B AT POINT K OF FOUR ACROSS THE WINDOW
    parameter real f0_0 = 687.7e6 from (0:inf);
    parameter real f0_1 = 857.7e6 from (0:inf);
    parameter real f0_2 = 1013.0e6 from (0:inf);
    parameter real f0_3 = 1153.5e6 from (0:inf);
    parameter real f1_0 = 571.4e6 from (0:inf);
    parameter real f1_1 = 724.0e6 from (0:inf);
    parameter real f1_2 = 865.7e6 from (0:inf);
    parameter real f1_3 = 996.7e6 from (0:inf);
    parameter real f2_0 = 486.9e6 from (0:inf);
    parameter real f2_1 = 622.4e6 from (0:inf);
    parameter real f2_2 = 750.0e6 from (0:inf);
    parameter real f2_3 = 869.7e6 from (0:inf);
    parameter real f3_0 = 425.5e6 from (0:inf);
    parameter real f3_1 = 549.3e6 from (0:inf);
    parameter real f3_2 = 665.8e6 from (0:inf);
    parameter real f3_3 = 775.0e6 from (0:inf);
    parameter real f4_0 = 376.4e6 from (0:inf);
    parameter real f4_1 = 488.8e6 from (0:inf);
    parameter real f4_2 = 595.3e6 from (0:inf);
    parameter real f4_3 = 695.9e6 from (0:inf);
    parameter real f5_0 = 339.0e6 from (0:inf);
    parameter real f5_1 = 442.0e6 from (0:inf);
    parameter real f5_2 = 540.5e6 from (0:inf);
    parameter real f5_3 = 634.6e6 from (0:inf);
    parameter real f6_0 = 307.8e6 from (0:inf);
    parameter real f6_1 = 403.0e6 from (0:inf);
    parameter real f6_2 = 494.0e6 from (0:inf);
    parameter real f6_3 = 580.8e6 from (0:inf);
    parameter real f7_0 = 282.6e6 from (0:inf);
    parameter real f7_1 = 370.6e6 from (0:inf);
    parameter real f7_2 = 455.4e6 from (0:inf);
    parameter real f7_3 = 537.1e6 from (0:inf);

    // WINDOW AND SUPPLY
    parameter real vctrl_low = 0.6 from (-inf:inf);
    parameter real vctrl_high = 1.2 from (vctrl_low:inf);
    parameter real supply_gain = 0.0 from (-inf:inf);      // relative frequency change per volt of supply
    parameter real supply_nominal = 1.8 from (0:inf);

    // STAGES
    parameter real mux_delay = 60e-12 from (0:inf);
    parameter real node_cap = 10e-15 from (0:inf);
    parameter real idl_resistance = 35e3 from (0:inf);
    parameter real idl_on = 10e-6 from (0:inf);            // idl current at which the ring runs at half speed

    // WAKE-UP
    parameter real wake_gain = 0.0 from (-1:inf);          // current rise at r = 1, as a share
    parameter real wake_run_time = 1e-9 from (0:inf);      // decay of r while the ring runs
    parameter real wake_rest_time = 1e-9 from (0:inf);     // rise of r while it is held

    // STOP
    parameter real stop_time = 2e-9 from (0:inf);          // fall and return of the stage bias

    // SWITCHING SHAPE
    // A tanh-switched stage driven by a stage like itself crosses half the
    // supply later than an ideal switch would, by the ratio shape, which was
    // found by simulation of this module. Every current is raised by it.
    localparam real width_share = 0.1;
    localparam real knee_share = 0.03;
    localparam real shape = 1.0954;
    localparam real hold = 1e-9;                        // keeps a stopped ring's nodes defined
    localparam real wake_cap = 1e-15;                   // scales the currents of r and the bias only

    real supply, half, width, knee;
    real b2, b1, b0, f0, f1, f2, f3, first, second, third;
    real v, x, slope_low, slope_high, frequency, least;
    real stage_delay, run, stage_current, mux_current;
    real s_ref, s_sel, s_selb, s_fb, s_mux, s_d1, s_d2, either;
    real held, awake, s_stop, biased;

    analog begin
        supply = V(vdd, vss);
        half = supply / 2;
        width = width_share * max(supply, 0.5);
        knee = knee_share * max(supply, 0.5);

        // BAND
        // Each point of the curve is blended over the eight codes, so that a
        // band step between codes moves the frequency smoothly.
        b2 = `LEVEL(V(band2, vss), half, width);
        b1 = `LEVEL(V(band1, vss), half, width);
        b0 = `LEVEL(V(band0, vss), half, width);
        f0 = (1 - b2) * ((1 - b1) * ((1 - b0) * f0_0 + b0 * f1_0) + b1 * ((1 - b0) * f2_0 + b0 * f3_0))
           + b2 * ((1 - b1) * ((1 - b0) * f4_0 + b0 * f5_0) + b1 * ((1 - b0) * f6_0 + b0 * f7_0));
        f1 = (1 - b2) * ((1 - b1) * ((1 - b0) * f0_1 + b0 * f1_1) + b1 * ((1 - b0) * f2_1 + b0 * f3_1))
           + b2 * ((1 - b1) * ((1 - b0) * f4_1 + b0 * f5_1) + b1 * ((1 - b0) * f6_1 + b0 * f7_1));
        f2 = (1 - b2) * ((1 - b1) * ((1 - b0) * f0_2 + b0 * f1_2) + b1 * ((1 - b0) * f2_2 + b0 * f3_2))
           + b2 * ((1 - b1) * ((1 - b0) * f4_2 + b0 * f5_2) + b1 * ((1 - b0) * f6_2 + b0 * f7_2));
        f3 = (1 - b2) * ((1 - b1) * ((1 - b0) * f0_3 + b0 * f1_3) + b1 * ((1 - b0) * f2_3 + b0 * f3_3))
           + b2 * ((1 - b1) * ((1 - b0) * f4_3 + b0 * f5_3) + b1 * ((1 - b0) * f6_3 + b0 * f7_3));

        // FREQUENCY AGAINST VCTRL
        // The cubic through the four points inside the window, in Newton's
        // form on x = 0 to 3, straight lines along its end slopes outside it,
        // and a soft floor at a tenth of the low point.
        v = V(vctrl, vss);
        x = 3 * (v - vctrl_low) / (vctrl_high - vctrl_low);
        first = f1 - f0;
        second = f2 - 2 * f1 + f0;
        third = f3 - 3 * f2 + 3 * f1 - f0;
        slope_low = first - second / 2 + third / 3;
        slope_high = first + 5 * second / 2 + 11 * third / 6;
        if (x < 0)
            frequency = f0 + slope_low * x;
        else if (x > 3)
            frequency = f3 + slope_high * (x - 3);
        else
            frequency = f0 + x * (first + (x - 1) * (second / 2 + (x - 2) * third / 6));
        least = 0.1 * f0;
        frequency = least + 0.05 * f0 * ln(1 + exp((frequency - least) / (0.05 * f0)));
        frequency = frequency * (1 + supply_gain * (supply - supply_nominal));

        // STAGE CURRENTS
        // A ring period is two passes through the mux and the three stages,
        // and a stage's output crosses half the supply node_cap supply / 2I
        // after its input does. The wake-up memory raises every current alike.
        stage_delay = max((0.5 / frequency - mux_delay) / 3, 0.1 * mux_delay);
        run = `LEVEL(V(idl, vss) / idl_resistance, idl_on, 0.1 * idl_on);
        awake = 1 + wake_gain * V(wake, vss);
        biased = max(V(bias, vss), 0);
        stage_current = shape * run * awake * biased * node_cap * supply / (2 * stage_delay);
        mux_current = shape * run * awake * node_cap * supply / (2 * mux_delay);

        // INPUTS
        s_ref = `LEVEL(V(ref, vss), half, width);
        s_sel = `LEVEL(V(sel, vss), half, width);
        s_selb = `LEVEL(V(selb, vss), half, width);
        s_fb = `LEVEL(V(fb, vss), half, width);
        s_mux = `LEVEL(V(mux, vss), half, width);
        s_d1 = `LEVEL(V(d1, vss), half, width);
        s_d2 = `LEVEL(V(d2, vss), half, width);

        // Both NAND arms are kept, so sel and selb low together pull the
        // output low as the transistor mux does.
        either = s_sel * s_ref + s_selb * s_fb - s_sel * s_ref * s_selb * s_fb;

        // WAKE-UP MEMORY
        // A ring held at the mux runs fast for a few periods once released.
        // It is held once fb has come round while its arm is off and the ref
        // arm holds the output low. Counting from sel alone would charge r
        // for most of a period at every compare, even at lock.
        held = s_fb * (1 - s_selb) * (1 - s_sel * s_ref);
        I(wake, vss) <+ wake_cap * ddt(V(wake, vss));
        I(wake, vss) <+ wake_cap * ((1 - held) * V(wake, vss) / wake_run_time - held * (1 - V(wake, vss)) / wake_rest_time);

        // STOP
        // stop takes the three stages' bias to the rails, and the bias
        // returns with a first-order lag once it falls. The mux is not
        // starved and keeps its drive.
        s_stop = `LEVEL(V(stop, vss), half, width);
        I(bias, vss) <+ wake_cap * ddt(V(bias, vss));
        I(bias, vss) <+ wake_cap * (V(bias, vss) - (1 - s_stop)) / stop_time;

        // MUX AND STAGES
        I(vdd, mux) <+ mux_current * either * tanh(V(vdd, mux) / knee);
        I(mux, vss) <+ mux_current * (1 - either) * tanh(V(mux, vss) / knee);
        I(mux, vss) <+ node_cap * ddt(V(mux, vss)) + hold * V(mux, vss);

        I(vdd, d1) <+ stage_current * (1 - s_mux) * tanh(V(vdd, d1) / knee);
        I(d1, vss) <+ stage_current * s_mux * tanh(V(d1, vss) / knee);
        I(d1, vss) <+ node_cap * ddt(V(d1, vss)) + hold * V(d1, vss);

        I(vdd, d2) <+ stage_current * (1 - s_d1) * tanh(V(vdd, d2) / knee);
        I(d2, vss) <+ stage_current * s_d1 * tanh(V(d2, vss) / knee);
        I(d2, vss) <+ node_cap * ddt(V(d2, vss)) + hold * V(d2, vss);

        I(vdd, fb) <+ stage_current * (1 - s_d2) * tanh(V(vdd, fb) / knee);
        I(fb, vss) <+ stage_current * s_d2 * tanh(V(fb, vss) / knee);
        I(fb, vss) <+ node_cap * ddt(V(fb, vss)) + hold * V(fb, vss);

        // BIAS LOAD
        I(idl, vss) <+ V(idl, vss) / idl_resistance;
    end
endmodule
