// Prints what the sequencer bench's scoreboard (benches/seq_score.sv) expects of a cell file,
// for tests/seq/run.tcl: one line a word, "word W normal 0xHHHH verify 0xHHHH", then "words = 16".
// +cells=PATH names the file; a file that the scoreboard refuses ends the run with $fatal.
`timescale 1ns / 1ps

module seq_score_tb;
  import seq_score::*;

  initial begin
    string path;
    if (!$value$plusargs("cells=%s", path)) $fatal(1, "seq_score_tb: no +cells=PATH");
    read_cells(path);
    for (int w = 0; w < 16; w++)
      $display("word %0d normal 0x%h verify 0x%h", w, expected_word(4'(w), 1'b0),
               expected_word(4'(w), 1'b1));
    $display("words = 16");
    $finish(0);
  end
endmodule
