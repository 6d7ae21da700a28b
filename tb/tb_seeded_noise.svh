// tb_seeded_noise.svh: the seeded random numbers of the logic's closed-loop unit benches
// (tb_rx_cdr, tb_rx_train, tb_rx_trim), included inside a bench module that declares
// `int unsigned seed;`. Seeds have readable names: seed_of() folds a name's characters into an
// integer; rnd() is xorshift32 on `seed`, so Icarus and Verilator draw the same numbers;
// gauss() is a unit normal deviate by the Box-Muller transform.

function automatic int unsigned seed_of(input string name);
  int unsigned h;
  h = 5381;
  for (int k = 0; k < name.len(); k++) h = h * 33 + 32'(name[k]);
  return h;
endfunction

// xorshift32 on the seed: the same numbers under Icarus and Verilator
function automatic int unsigned rnd();
  int unsigned x;
  x = seed;
  if (x == 0) x = 32'h9e37_79b9;
  x = x ^ (x << 13);
  x = x ^ (x >> 17);
  x = x ^ (x << 5);
  seed = x;
  return x;
endfunction

function automatic real gauss();
  real u1, u2;
  u1 = (rnd() % 1000000 + 1) / 1000001.0;
  u2 = (rnd() % 1000000) / 1000000.0;
  return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
endfunction
