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

    aq_osc #(
        .I_LSB_UA(`I_LSB_UA), .BASE_LSB(`BASE_LSB), .I_REF_UA(`I_REF_UA), .F_REF_HZ(`F_REF_HZ),
        .LAW_A(`LAW_A), .LAW_B(`LAW_B),
        .AMP_I_V(`AMP_I_V), .AMP_Q_V(`AMP_Q_V), .DC_I_V(`DC_I_V), .DC_Q_V(`DC_Q_V),
        .T90_NS(`T90_NS)
    ) dut (.en(en), .code(code), .iout(iout), .qout(qout));

    int codes [5];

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

    initial begin
        en       = 1'b0;
        code     = 7'd0;
        counting = 1'b0;
        previous = `DC_I_V;
        #1000 en = 1'b1;
        codes = '{0, 16, 42, 64, 127};
        foreach (codes[k]) begin
            code = codes[k][6:0];
            #4000;
            count    = 0;
            counting = 1'b1;
            #20000;
            counting = 1'b0;
            if (count < 3) $fatal(1, "model: no oscillation at code %0d", codes[k]);
            $display("model_f_code%0d_hz = %.9e", codes[k], (count - 1) / ((last - first) * 1.0e-9));
        end
        $finish;
    end

endmodule
