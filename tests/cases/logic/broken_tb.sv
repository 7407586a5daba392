// Deliberately broken: the module never ends.
module broken_tb;
  initial $display("bench_failures = 0");
