// not a model: a syntax error that the logic bench must stop on
module namib_model #(parameter string PARAMS = "") (
    input logic CLK
  assign
endmodule
