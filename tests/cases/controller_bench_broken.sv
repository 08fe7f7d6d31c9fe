// Controller bench that does not compile

module ctrl_model_bench;
  initial $display("failures = 0")
endmodule
