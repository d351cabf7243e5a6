`timescale 1ns / 1ps

package dorsap_noise;

  // run seed from +seed, 1 when absent
  function automatic longint unsigned run_seed();
    string text;
    longint unsigned seed;

    if (!$value$plusargs("seed=%s", text)) return 1;
    if (text.len() == 0) $fatal(1, "+seed is empty");
    seed = 0;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9")
        $fatal(1, "+seed=%s is not a non-negative integer", text);
      seed = seed * 10 + 64'(text[i] - "0");
    end
    return seed;
  endfunction

  // xorshift64 with Box-Muller
  // Each stage owns one state on its own stream, so a run gives the same
  // draws in any simulator whatever order the stages' events run in. The
  // state is a variable of the stage, since Verilator locks a mutex on every
  // evaluation of a design that holds a class object.
  function automatic logic [63:0] seeded(input int stream);
    logic [63:0] mixed;
    mixed = run_seed() + 64'h9e3779b97f4a7c15 * (64'(stream) + 1);
    mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
    mixed = mixed ^ (mixed >> 31);
    return mixed == 0 ? 64'h2545f4914f6cdd1d : mixed;
  endfunction

  function automatic logic [63:0] advance(input logic [63:0] state);
    state = state ^ (state << 13);
    state = state ^ (state >> 7);
    return state ^ (state << 17);
  endfunction

  function automatic real uniform(input logic [63:0] state);
    return (real'(state >> 11) + 1.0) / 9007199254740992.0;
  endfunction

  function automatic real gaussian(input real first, input real second);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

endpackage
