module gray_counter (
  input  logic clock,
  input  logic reset_n,
  output logic [3:0] gray
);

  logic [3:0] count;
  logic [3:0] count_next;

  assign count_next = count + 4'd1;

  always_ff @(posedge clock or negedge reset_n) begin
    if (!reset_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count_next;
      gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
