// ---------------------------------------------------------------------------
// tb_sweep.sv : model frequency at every trim code
// ---------------------------------------------------------------------------

`timescale 1ns/1ps
`include "aq_osc_params.svh"

module tb_sweep;

    localparam real START_NS  = 16000.0;
    localparam real SETTLE_NS = 4000.0;
    localparam real WINDOW_NS = 10000.0;
    localparam int  MIN_EDGES = 3;

    logic       en;
    logic [6:0] code;
    real        iout;
    real        qout;

    aq_osc `AQ_OSC_PARAMS dut (.en(en), .code(code), .iout(iout), .qout(qout));

    int  first_code;
    int  current;
    real previous;
    real previous_time;
    real crossing;
    real window_start;
    real first [2];
    real last [2];
    int  count [2];
    bit  counting;
    int  half;
    real f_hz;
    real f_halves [2];

    // NaN fails value == value, and an infinity fails value - value == 0.0
    function automatic bit finite(real value);
        return !$isunknown($realtobits(value)) && value == value && value - value == 0.0;
    endfunction

    // output check after enable
    always @(iout or qout) begin
        if (en === 1'b1 && !(finite(iout) && finite(qout)))
            $fatal(1, "sweep: output not finite (iout %g, qout %g) at code %0d", iout, qout, current);
    end

    // rising crossings of IOUT through its DC level, interpolated, per half window
    always @(iout) begin
        if (counting && previous < dut.DC_I_V && iout >= dut.DC_I_V) begin
            crossing = $realtime - (previous_time == $realtime ? 0.0 :
                       ($realtime - previous_time) * (iout - dut.DC_I_V) / (iout - previous));
            half = (crossing - window_start < WINDOW_NS / 2.0) ? 0 : 1;
            if (count[half] == 0) first[half] = crossing;
            last[half]  = crossing;
            count[half] = count[half] + 1;
        end
        previous      = iout;
        previous_time = $realtime;
    end

    initial begin
        if (!$value$plusargs("first_code=%d", first_code)) first_code = 0;
        en       = 1'b0;
        code     = first_code[6:0];
        current  = first_code;
        counting = 1'b0;
        previous = dut.DC_I_V;
        previous_time = 0.0;
        #1000 en = 1'b1;
        #(START_NS - SETTLE_NS);

        for (current = first_code; current < 128; current++) begin
            code = current[6:0];
            #(SETTLE_NS);

            count        = '{0, 0};
            window_start = $realtime;
            counting     = 1'b1;
            #(WINDOW_NS);
            counting     = 1'b0;
            if (!(finite(iout) && finite(qout)))
                $fatal(1, "sweep: output not finite (iout %g, qout %g) at code %0d", iout, qout, current);
            if (count[0] + count[1] < MIN_EDGES || count[0] < 2 || count[1] < 2)
                $fatal(1, "sweep: no oscillation at code %0d", current);

            // The halves share no edge, so each is timed over its own span and the
            // whole window over the span from the first edge to the last.
            foreach (f_halves[k]) f_halves[k] = (count[k] - 1) / ((last[k] - first[k]) * 1.0e-9);
            f_hz = (count[0] + count[1] - 1) / ((last[1] - first[0]) * 1.0e-9);
            $display("sweep_code %0d f_hz %.9e drift_ppm %.3f", current, f_hz,
                     (f_halves[1] - f_halves[0]) / f_hz * 1.0e6);
        end
        $finish;
    end

endmodule
