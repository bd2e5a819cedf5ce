// MASH cycle dump testbench

`timescale 1ns / 1ps

module mash_tb;

    parameter int WIDTH = 16;
    parameter int SEED  = 1;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [4:0]        n_int;
    logic [WIDTH-1:0]  n_frac;
    logic              dither_en;
    logic [3:0]        p;
    logic signed [3:0] y;
    logic              bound_hit;

    nundax_mash #(.WIDTH(WIDTH), .SEED(SEED)) dut (.*);

    always #5 clk = ~clk;

    int    n_int_arg, n_frac_arg, dither_arg, cycles, fd;
    string path;

    initial begin
        // read the case
        if (!$value$plusargs("n_int=%d", n_int_arg) || !$value$plusargs("n_frac=%d", n_frac_arg)
                || !$value$plusargs("dither=%d", dither_arg) || !$value$plusargs("cycles=%d", cycles)
                || !$value$plusargs("out=%s", path))
            $fatal(1, "mash_tb: needs +n_int +n_frac +dither +cycles +out");
        n_int     = 5'(n_int_arg);
        n_frac    = WIDTH'(n_frac_arg);
        dither_en = dither_arg[0];
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "mash_tb: cannot open %s", path);

        // release reset between edges
        #12 rst_n = 1'b1;

        // one line per rising edge
        repeat (cycles) begin
            @(posedge clk);
            #1;
            $fwrite(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                    y, p, bound_hit, dut.s1, dut.s2, dut.s3,
                    dut.c1_q1, dut.c1_q2, dut.c2_q1, dut.c2_q2, dut.c3_q1, dut.c3_q2, dut.lfsr);
        end
        $fclose(fd);
        $finish;
    end

endmodule
