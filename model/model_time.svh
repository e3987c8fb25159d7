// Every model module runs on a 1 fs time unit, because Verilator rounds a
// real delay to a whole number of time units. $realtime is read here, in the
// including module, since Icarus gives a package no time unit of its own.
function automatic real now();
  return $realtime * 1.0e-15;
endfunction

// delay in fs from now to an absolute time in seconds
function automatic real delay_until(input real target);
  real delay;
  delay = (target - now()) * 1.0e15;
  return delay > 0.0 ? delay : 0.0;
endfunction
