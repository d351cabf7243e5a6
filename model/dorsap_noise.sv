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
  // Each stage owns one source on its own stream, so a run gives the same
  // draws in any simulator whatever order the stages' events run in.
  class gaussian_source;
    local logic [63:0] state;

    function new(input int stream);
      logic [63:0] mixed;
      mixed = run_seed() + 64'h9e3779b97f4a7c15 * (64'(stream) + 1);
      mixed = (mixed ^ (mixed >> 30)) * 64'hbf58476d1ce4e5b9;
      mixed = (mixed ^ (mixed >> 27)) * 64'h94d049bb133111eb;
      state = mixed ^ (mixed >> 31);
      if (state == 0) state = 64'h2545f4914f6cdd1d;
    endfunction

    function real uniform();
      state = state ^ (state << 13);
      state = state ^ (state >> 7);
      state = state ^ (state << 17);
      return (real'(state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function real draw();
      real first;
      real second;
      first  = uniform();
      second = uniform();
      return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction
  endclass

endpackage
