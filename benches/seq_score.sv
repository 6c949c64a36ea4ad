// seq_score: the scoreboard of the sequencer bench (benches/seq_bench.sv): the pattern of cell
// resistances in force and the word that a read must give, by the specification's thresholds
// (normal: 1 for R <= 500 kOhm, 0 for R >= 1 GOhm; verify: 1 for R <= 50 kOhm, 0 for
// R >= 200 kOhm), never by the model's equations. Tested by tests/seq/run.tcl through
// tests/rtl/seq_score_tb.sv.
`timescale 1ns / 1ps

package seq_score;

  // The pattern: word r, column c at 16*r + c, in ohms (the model's r_ox order).
  real cells[0:255];

  // The specification's read of one cell: 1, 0, or x inside a window (refused by read_cells).
  function automatic logic cell_read(real r, logic rng);
    if (rng) return (r <= 50e3) ? 1'b1 : ((r >= 200e3) ? 1'b0 : 1'bx);
    else return (r <= 500e3) ? 1'b1 : ((r >= 1e9) ? 1'b0 : 1'bx);
  endfunction

  // The word read from word w in range rng (0 normal, 1 verify): bit c is column c.
  function automatic logic [15:0] expected_word(logic [3:0] w, logic rng);
    logic [15:0] e;
    for (int c = 0; c < 16; c++) e[c] = cell_read(cells[16 * w + c], rng);
    return e;
  endfunction

  // Reads a cell file (tools/pattern.tcl cells): blank lines and '#' comments, 256 numbers of
  // ohms, one a line. A missing file, a line that is not one number, a value that is not a
  // resistance (at most 1e15 ohms) or lies in a read window, or a count other than 256 ends the
  // run with $fatal: the bench then prints no count.
  task automatic read_cells(string path);
    int fd, n, k, lineno;
    string line, first, rest;
    real v;
    logic rn, rv;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "seq_score: cell file %s not found", path);
    k = 0;
    lineno = 0;
    while ($fgets(line, fd)) begin
      lineno++;
      first = "";
      n = $sscanf(line, "%s", first);
      if (n != 1 || first.substr(0, 0) == "#") continue;
      rest = "";
      n = $sscanf(line, "%f %s", v, rest);
      if (!(n == 1 || (n == 2 && rest.substr(0, 0) == "#")))
        $fatal(1, "seq_score: %s line %0d is not one number: %s", path, lineno, line);
      if (!(v > 0.0 && v <= 1e15))
        $fatal(1, "seq_score: %s line %0d: %g is not a resistance of at most 1e15 ohms", path, lineno, v);
      if (k >= 256) $fatal(1, "seq_score: %s holds more than 256 values", path);
      rn = cell_read(v, 1'b0);
      rv = cell_read(v, 1'b1);
      // (Icarus 13's $isunknown misreads a concatenation of one-bit variables: xor instead.)
      if ((rn ^ rv) === 1'bx)
        $fatal(1, "seq_score: %s line %0d: %g ohms lies in a read window", path, lineno, v);
      cells[k] = v;
      k++;
    end
    $fclose(fd);
    if (k != 256) $fatal(1, "seq_score: %s holds %0d values; 256 expected", path, k);
  endtask

endpackage
