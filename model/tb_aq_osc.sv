// ---------------------------------------------------------------------------
// tb_aq_osc.sv : frequency of the model at each tested code
// ---------------------------------------------------------------------------

`timescale 1ns/1ps
`include "aq_osc_params.svh"

module tb_aq_osc;

    logic       en;
    logic [6:0] code;
    real        iout;
    real        qout;

    aq_osc `AQ_OSC_PARAMS dut (.en(en), .code(code), .iout(iout), .qout(qout));

    localparam real F_MIN_HZ = 2.5e6;
    localparam real F_MAX_HZ = 20.0e6;

    int  codes [`AQ_OSC_NCODES];
    real f_hz;

    real previous;
    real crossing;
    real first;
    real last;
    int  count;
    bit  counting;

    // rising crossings of IOUT through its DC level, interpolated
    always @(iout) begin
        if (counting && previous < `DC_I_V && iout >= `DC_I_V) begin
            crossing = $realtime - dut.STEP_NS * (iout - `DC_I_V) / (iout - previous);
            if (count == 0) first = crossing;
            last  = crossing;
            count = count + 1;
        end
        previous = iout;
    end

    // An output that is not a number, once enabled, stops the bench.
    always @(iout or qout) begin
        if (en && (iout != iout || qout != qout))
            $fatal(1, "model: unknown output at %.1f ns (code %0d)", $realtime, code);
    end

    initial begin
        en       = 1'b0;
        code     = 7'd0;
        counting = 1'b0;
        previous = `DC_I_V;
        #1000 en = 1'b1;
        codes = `AQ_OSC_CODES;
        foreach (codes[k]) begin
            code = codes[k][6:0];
            #4000;
            count    = 0;
            counting = 1'b1;
            #20000;
            counting = 1'b0;
            if (count < 3) $fatal(1, "model: no oscillation at code %0d", codes[k]);
            f_hz = (count - 1) / ((last - first) * 1.0e-9);
            if (f_hz < F_MIN_HZ || f_hz > F_MAX_HZ)
                $fatal(1, "model: %.4g MHz at code %0d is outside %.1f to %.1f MHz",
                       f_hz / 1.0e6, codes[k], F_MIN_HZ / 1.0e6, F_MAX_HZ / 1.0e6);
            $display("model_f_code%0d_hz = %.9e", codes[k], f_hz);
        end
        $finish;
    end

endmodule
