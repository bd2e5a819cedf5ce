// Behavioural modulus-16-to-31 divider for loop development
`timescale 1ps/1ps
module divider_model(input [4:0] in, output [0:0] out);
  wire clk = in[0];
  wire [3:0] setting = in[4:1];
  reg [4:0] count = 5'd0;
  reg [4:0] modulus = 5'd22;
  reg high = 1'b0;
  assign out[0] = high;

  // take an unknown program word as modulus 22, so power-up cannot stick the count at x
  wire [3:0] known = (^setting === 1'bx) ? 4'd6 : setting;

  // reload the count on its last cycle and sample the program word there
  always @(posedge clk) begin
    if (count == 5'd0) begin
      modulus = 5'd16 + {1'b0, known};
      count = 5'd16 + {1'b0, known} - 5'd1;
      high = 1'b1;
    end else begin
      count = count - 5'd1;
      if (count == (modulus >> 1)) high = 1'b0;
    end
  end
endmodule
