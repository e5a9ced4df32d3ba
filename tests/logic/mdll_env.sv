`timescale 1ns / 1ps

module mdll_env (
    input  logic       ref_clk,
    input  logic [1:0] nsel,
    input  logic [2:0] band,
    input  logic [4:0] trim,
    input  logic       bias_en,
    input  logic       pump_en,
    input  logic       start,
    input  logic       preset,
    output logic       tc,
    output logic       early,
    output logic       win
);

    // SETTINGS
    real scale    = 1.0;     // frequency of every band
    real mismatch = 0.0;     // DN current error beyond the trim
    real noise    = 0.0;     // ns, peak of a uniform error on each compare
    real leak     = 0.0;     // V a cycle while the pump is off
    int  seed     = 7;

    localparam real T_REF       = 10.0;    // ns
    localparam real F_FAST      = 1.0;     // GHz, band 0 at vpre
    localparam real BAND_RATIO  = 0.87;
    localparam real VPRE        = 1.2;
    localparam real VLOW        = 0.6;
    localparam real SPAN        = 0.5;     // frequency lost per volt below vpre
    localparam real GAIN        = 0.25;
    localparam real WINDOW      = 0.1;     // ns, half-width
    localparam real RESET_DELAY = 0.2;     // ns

    real vctrl = VPRE;
    real error = 0.0;                      // ns, last compare
    int  compares = 0;

    function automatic int ratio();
        return 5 + nsel;
    endfunction

    function automatic real top_frequency(input int b);
        return F_FAST * scale * $pow(BAND_RATIO, b);
    endfunction

    function automatic real frequency(input int b, input real v);
        return top_frequency(b) * (1.0 - SPAN * (VPRE - v));
    endfunction

    // Error at which UP and DN charge balance for the trim code
    function automatic real balance();
        return RESET_DELAY * ((0.75 + 0.5 * trim / 31.0) * (1.0 + mismatch) - 1.0);
    endfunction

    // RING AND TERMINAL COUNT
    real period;

    initial tc = 1'b0;

    always begin
        if (bias_en !== 1'b1) begin
            tc = 1'b0;
            #1;
        end else begin
            period = start ? T_REF : ratio() / frequency(band, vctrl);
            tc = 1'b1;
            #(period / ratio());
            tc = 1'b0;
            #(period - period / ratio());
        end
    end

    // COMPARE AND PUMP
    real f;
    real slope;

    initial begin
        early = 1'b0;
        win   = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (preset)
            vctrl = VPRE;
        else if (!pump_en)
            vctrl = vctrl - leak;

        if (bias_en && start) begin
            f     = frequency(band, vctrl);
            error = ratio() / f - T_REF + noise * $dist_uniform(seed, -1000, 1000) / 1000.0;
            compares++;
            if (pump_en) begin
                slope = ratio() * top_frequency(band) * SPAN / (f * f);
                vctrl = vctrl + GAIN * (error - balance()) / slope;
                if (vctrl > VPRE) vctrl = VPRE;
                if (vctrl < VLOW) vctrl = VLOW;
            end
            #1;
            early = error < 0.0;
            win   = error < WINDOW && error > -WINDOW;
        end
    end

endmodule
