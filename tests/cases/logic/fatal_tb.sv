module fatal_tb;
  initial $fatal(1, "the model refused its parameters");
endmodule
