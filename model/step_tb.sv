// Loop model through the loop bench's phase step

`timescale 1ns / 1fs

module nundax_step_tb #(
    parameter        PARAMETER_FILE = "",
    parameter        RECORD         = "step_record.txt",
    parameter int    BAND           = 35,
    parameter int    PUMP           = 28,
    parameter real   START_VOLTS    = 1.2,
    parameter real   PHASE_ERROR_NS = 0.6,
    parameter real   STOP_NS        = 2700.0,
    parameter bit    PRESET_HOLD    = 1'b1
);
    logic [8:0] logic_out;
    logic       div_clk, vctrl_low, vctrl_high;
    real        vctrl, ring_hz;
    int         record;

    // out = {bound_hit, preset[1:0], cp_en, ref_clk, p[3:0]}, as the loop bench's co-simulated logic drives them.
    // The divider model reads the word that the modulator writes at the division's own first edge, so the
    // placement looks no word ahead.
    nundax_loop_cosim #(
        .PHASE_ERROR_NS  (PHASE_ERROR_NS),
        .WORD_LAG        (0),
        .OUTPUT_DELAY_NS (0.0)
    ) loop_logic (
        .in  (div_clk),
        .out (logic_out)
    );

    nundax_analog_model #(.PARAMETERS(PARAMETER_FILE)) dut (
        .ref_clk    (logic_out[4]),
        .cp_en      (logic_out[5]),
        .preset     (PRESET_HOLD ? logic_out[7:6] : 2'b00),
        .pump       (7'(PUMP)),
        .band       (6'(BAND)),
        .p          (logic_out[3:0]),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .vctrl      (vctrl),
        .ring_hz    (ring_hz)
    );

    // Start both filter nodes where the transistor run's initial condition puts them
    initial begin
        record = $fopen(RECORD, "w");
        if (record == 0) $fatal(1, "nundax_step_tb: cannot write %s", RECORD);
        #0.001;
        dut.advance();
        dut.v = START_VOLTS;
        dut.v1 = START_VOLTS;
        dut.schedule();
        #(STOP_NS);
        $fclose(record);
        $finish;
    end

    // Hold the large capacitor until the pump is enabled, as the transistor run's switch does. Without the
    // preset both nodes are held, and with no drive they stay where they start.
    always @(posedge div_clk)
        if (!logic_out[5]) begin
            dut.advance();
            dut.v1 = START_VOLTS;
            if (!PRESET_HOLD) dut.v = START_VOLTS;
        end

    // Log reference edges with both filter voltages, divided edges and the word on the program pins 3 ns after each
    always @(posedge logic_out[4]) begin
        dut.advance();
        $fwrite(record, "r %.6f\n", $realtime);
        $fwrite(record, "c %.6f %.9f %.9f\n", $realtime, dut.v1, dut.v);
    end

    always @(posedge div_clk) begin
        $fwrite(record, "d %.6f\n", $realtime);
        fork
            begin
                #3.0;
                $fwrite(record, "w %0d\n", 16 + logic_out[3:0]);
            end
        join_none
    end
endmodule
