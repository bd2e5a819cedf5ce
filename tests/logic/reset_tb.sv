// Reset test of the logic

`timescale 1ns / 1ps

module nundax_reset_tb;

    localparam logic [2:0] NDIV = 3'd0, CTRL = 3'd1, BAND = 3'd2, PUMP = 3'd3, STATUS = 3'd4;

    logic        ref_clk = 1'b0;
    logic        div_clk = 1'b0;
    logic        rst_n;
    logic [2:0]  cfg_addr = '0;
    logic [20:0] cfg_wdata = '0;
    logic        cfg_we = 1'b0;
    wire  [20:0] cfg_rdata;
    wire  [3:0]  p;
    wire  [5:0]  band;
    wire  [6:0]  pump;
    wire         cp_en, lock;
    wire  [1:0]  preset;

    always #4 ref_clk = ~ref_clk;
    always #5.3 div_clk = ~div_clk;

    nundax_logic dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .div_clk    (div_clk),
        .vctrl_low  (1'b0),
        .vctrl_high (1'b0),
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

    int failures = 0;
    logic [41:0] unknown_bits = '0;
    bit watching = 1'b0;
    wire [41:0] outputs = {cfg_rdata, p, band, pump, cp_en, preset, lock};

    task automatic check(input bit ok, input string name, input string detail);
        if (ok)
            $display("check reset.%s ok %s", name, detail);
        else
            $display("check reset.%s FAIL %s", name, detail);
        if (!ok)
            failures++;
    endtask

    // note every output bit that is ever unknown while watched
    always @(posedge ref_clk or negedge ref_clk)
        if (watching)
            for (int i = 0; i < 42; i++)
                if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                    unknown_bits[i] = 1'b1;

    task automatic read(input logic [2:0] address, output logic [20:0] data);
        @(negedge ref_clk);
        cfg_addr = address;
        #1 data = cfg_rdata;
    endtask

    task automatic field(input logic [2:0] address, input int high, input int low, input int expected, input string name);
        logic [20:0] data;
        int value;
        read(address, data);
        value = (data >> low) & ((1 << (high - low + 1)) - 1);
        check(^data !== 1'bx && value == expected, name, $sformatf("%0d, reset value %0d", value, expected));
    endtask

    // every register field against its reset value
    task automatic fields(input string when);
        $display("reset_tb: register fields %s", when);
        field(NDIV, 20, 16, 22, $sformatf("%s_ndiv_int", when));
        field(NDIV, 15, 0, 16'h6666, $sformatf("%s_ndiv_frac", when));
        field(CTRL, 0, 0, 1, $sformatf("%s_dither_en", when));
        field(CTRL, 1, 1, 1, $sformatf("%s_auto_relock", when));
        field(CTRL, 2, 2, 0, $sformatf("%s_band_override", when));
        field(CTRL, 3, 3, 0, $sformatf("%s_pump_override", when));
        field(CTRL, 20, 4, 0, $sformatf("%s_ctrl_unused", when));
        field(BAND, 5, 0, 32, $sformatf("%s_band", when));
        field(PUMP, 6, 0, 39, $sformatf("%s_pump", when));
        field(STATUS, 0, 0, 0, $sformatf("%s_lock", when));
        field(STATUS, 1, 1, 0, $sformatf("%s_lost", when));
        field(STATUS, 2, 2, 0, $sformatf("%s_band_fail", when));
        field(STATUS, 3, 3, 0, $sformatf("%s_cal_fail", when));
        field(STATUS, 4, 4, 0, $sformatf("%s_ndiv_error", when));
        field(STATUS, 5, 5, 0, $sformatf("%s_drift", when));
        field(STATUS, 8, 6, 0, $sformatf("%s_state", when));
    endtask

    task automatic pins(input string when);
        check(cp_en === 1'b0 && preset === 2'b10 && band === 6'd32 && pump === 7'd39 && lock === 1'b0,
              $sformatf("%s_pins", when), $sformatf("cp_en %b preset %b band %0d pump %0d lock %b", cp_en, preset, band, pump, lock));
    endtask

    initial begin
        // power up in reset
        rst_n = 1'b0;
        #2 watching = 1'b1;
        repeat (20) @(posedge ref_clk);
        pins("in_reset");
        fields("in_reset");

        // release, then read again before band search starts
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (4) @(posedge ref_clk);
        pins("released");
        fields("released");

        // run into band search, then reset again while running
        $display("reset_tb: running 2000 cycles");
        repeat (2000) @(posedge ref_clk);
        check(dut.state == 3'd1 || dut.state == 3'd2, "searching", $sformatf("state %0d", dut.state));
        #3.1 rst_n = 1'b0;
        #0.1 pins("asynchronous");
        repeat (4) @(posedge ref_clk);
        fields("again");
        @(negedge ref_clk) rst_n = 1'b1;
        repeat (400) @(posedge ref_clk);

        check(unknown_bits == '0, "unknown_outputs", $sformatf("bits %b", unknown_bits));
        $display("unknown_outputs=%0d", $countones(unknown_bits));
        if (failures == 0)
            $display("case reset pass failures=0 cycles=%0d", $rtoi($realtime / 8.0));
        else
            $display("case reset FAIL failures=%0d cycles=%0d", failures, $rtoi($realtime / 8.0));
        $display("reset_tb: done");
        $finish;
    end

endmodule
