// Start-up logic around the loop model, and NDIV steps in lock

`timescale 1ns / 1fs

module nundax_logic_loop_tb #(
    parameter        PARAMETER_FILE = "",
    parameter        RECORD         = "",
    parameter int    RATIO          = 1468006,
    parameter int    CYCLES         = 60000,
    parameter int    STEP_1         = 0,
    parameter int    STEP_2         = 0,
    parameter int    SETTLE_CYCLES  = 1024,
    parameter int    STEP_CYCLES    = 3000,
    parameter int    AFTER_CYCLES   = 12288,
    parameter int    HOLD_CYCLES    = 1024
);
    // Ratios are N x 65536. Without steps (STEP_1 = 0) the run ends when the logic first asserts lock.
    // Otherwise STEP_1 is written SETTLE_CYCLES after that and STEP_2 STEP_CYCLES later, and the run ends
    // once lock has held for HOLD_CYCLES and STEP_CYCLES have passed, or AFTER_CYCLES after STEP_2.
    localparam real REFERENCE_NS = 8.0;

    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        div_clk, vctrl_low, vctrl_high, cp_en, lock;
    logic [1:0]  preset;
    logic [3:0]  p;
    logic [5:0]  band;
    logic [6:0]  pump;
    logic [2:0]  cfg_addr = 3'd0;
    logic [20:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    logic [20:0] cfg_rdata;
    real         vctrl, ring_hz;
    int          cycle = 0;
    int          locked_at = 0;
    int          first_write = 0;
    int          second_write = 0;
    int          lock_since = 0;
    bit          recording = 1'b0;
    int          record;
    logic [16:0] status_before = '1;

    nundax_analog_model #(.PARAMETERS(PARAMETER_FILE)) analog (
        .ref_clk    (ref_clk),
        .cp_en      (cp_en),
        .preset     (preset),
        .pump       (pump),
        .band       (band),
        .p          (p),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .vctrl      (vctrl),
        .ring_hz    (ring_hz)
    );

    nundax_logic logic_block (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .vctrl_low  (vctrl_low),
        .vctrl_high (vctrl_high),
        .cfg_addr   (cfg_addr),
        .cfg_wdata  (cfg_wdata),
        .cfg_we     (cfg_we),
        .cfg_rdata  (cfg_rdata),
        .p          (p),
        .band       (band),
        .pump       (pump),
        .cp_en      (cp_en),
        .preset     (preset),
        .lock       (lock)
    );

    initial begin
        if (STEP_1 != 0) begin
            record = $fopen(RECORD, "w");
            if (record == 0) $fatal(1, "nundax_logic_loop_tb: cannot write %s", RECORD);
        end
        forever #(REFERENCE_NS / 2) ref_clk = ~ref_clk;
    end

    // Write NDIV just after reset and the two steps after the first lock, and read the status otherwise
    always @(posedge ref_clk) begin
        cycle++;
        if (cycle == 4) rst_n <= 1'b1;
        cfg_we    <= 1'b0;
        cfg_addr  <= 3'd4;
        if (cycle == 8 || (first_write != 0 && cycle == first_write) || (second_write != 0 && cycle == second_write)) begin
            cfg_we    <= 1'b1;
            cfg_addr  <= 3'd0;
            cfg_wdata <= 21'(cycle == 8 ? RATIO : cycle == first_write ? STEP_1 : STEP_2);
            if (cycle != 8) $fwrite(record, "w %0d %0d\n", cycle, cycle == first_write ? STEP_1 : STEP_2);
        end
        if (lock && cycle > 16 && locked_at == 0) begin
            $display("locked cycle %0d band %0d pump %0d vctrl %.5f status %0h", cycle, band, pump, vctrl, cfg_rdata);
            if (STEP_1 == 0) $finish;
            locked_at    = cycle;
            first_write  = cycle + SETTLE_CYCLES;
            second_write = first_write + STEP_CYCLES;
            recording    = 1'b1;
        end
        if (locked_at == 0 && cycle > CYCLES) begin
            $display("unlocked cycle %0d band %0d pump %0d vctrl %.5f status %0h", cycle, band, pump, vctrl, cfg_rdata);
            if (STEP_1 != 0) $fclose(record);
            $finish;
        end
        lock_since = lock ? (lock_since == 0 ? cycle : lock_since) : 0;
        if (second_write != 0 && (cycle == second_write + AFTER_CYCLES
                || (cycle >= second_write + STEP_CYCLES && lock_since != 0 && cycle - lock_since >= HOLD_CYCLES))) begin
            $display("done cycle %0d band %0d pump %0d vctrl %.5f lock %b state %0d", cycle, band, pump, vctrl, lock,
                     logic_block.state);
            $fclose(record);
            $finish;
        end
    end

    // Log each reference edge with the ring phase and the logic's N, each divided edge with its modulus,
    // and the logic's state, band, pump code and lock whenever one of them changes
    always @(negedge ref_clk)
        if (recording) begin
            $fwrite(record, "r %0d %.6f %.9f %.6f %0d\n", cycle, analog.reference_ns, analog.reference_phase, vctrl,
                    logic_block.n_word);
            if ({logic_block.state, band, pump, lock} != status_before)
                $fwrite(record, "s %0d %0d %0d %0d %0d\n", cycle, logic_block.state, band, pump, lock);
            status_before = {logic_block.state, band, pump, lock};
        end

    always @(posedge div_clk)
        if (recording)
            $fwrite(record, "d %.6f %0d\n", $realtime, analog.modulus);
endmodule
