`timescale 1ns/1fs

package filter_response;

  localparam real PI = 3.14159265358979323846;

  // band-pass gain of one section in dB
  function automatic real section_db(input real frequency, input real w0, input real q,
                                     input real gain);
    real w, damping;
    w = 2.0 * PI * frequency;
    damping = w * w0 / q;
    return 20.0 * $log10(gain * damping / $hypot(w0 * w0 - w * w, damping));
  endfunction

  function automatic real cascade_db(input real frequency,
                                     input real w1, input real q1, input real gain1,
                                     input real w2, input real q2, input real gain2);
    return section_db(frequency, w1, q1, gain1) + section_db(frequency, w2, q2, gain2);
  endfunction

  // one -3 dB edge, between a frequency in the band and one outside it
  function automatic real crossing(input real inner, input real outer, input real level,
                                   input real w1, input real q1, input real gain1,
                                   input real w2, input real q2, input real gain2);
    real middle;
    for (int i = 0; i < 60; i++) begin
      middle = $sqrt(inner * outer);
      if (cascade_db(middle, w1, q1, gain1, w2, q2, gain2) > level)
        inner = middle;
      else
        outer = middle;
    end
    return $sqrt(inner * outer);
  endfunction

  // frequency of the highest gain between two that bracket a local maximum
  function automatic real peak_between(input real lower, input real upper,
                                       input real w1, input real q1, input real gain1,
                                       input real w2, input real q2, input real gain2);
    real golden, first, second;
    golden = 0.5 * ($sqrt(5.0) - 1.0);
    for (int i = 0; i < 40; i++) begin
      first = upper * $pow(lower / upper, golden);
      second = lower * $pow(upper / lower, golden);
      if (cascade_db(first, w1, q1, gain1, w2, q2, gain2)
          > cascade_db(second, w1, q1, gain1, w2, q2, gain2))
        upper = second;
      else
        lower = first;
    end
    return $sqrt(lower * upper);
  endfunction

  // geometric mean of the -3 dB edges around the peak of two sections in cascade
  // The scan runs from 0.5 to 32 MHz, which holds both edges at every code
  // and RC the array reaches. An edge outside it gives a centre of zero.
  // Every local maximum of the scan is refined, because the two ripple
  // peaks of the response can be within a grid step of the same height.
  localparam int  POINTS  = 241;
  localparam real LOWEST  = 0.5e6;
  localparam real HIGHEST = 32.0e6;

  function automatic real cascade_centre(input real w1, input real q1, input real gain1,
                                         input real w2, input real q2, input real gain2);
    real ratio, previous, here, next, candidate, where, peak, top, level, inner, outer;
    real low, high;
    int i;
    ratio = $pow(HIGHEST / LOWEST, 1.0 / (POINTS - 1));

    // peak
    peak = -1.0e30;
    top = LOWEST;
    previous = -1.0e30;
    here = cascade_db(LOWEST, w1, q1, gain1, w2, q2, gain2);
    for (i = 0; i < POINTS; i++) begin
      next = (i < POINTS - 1)
           ? cascade_db(LOWEST * $pow(ratio, i + 1), w1, q1, gain1, w2, q2, gain2) : -1.0e30;
      if (here >= previous && here >= next) begin
        where = peak_between(LOWEST * $pow(ratio, i - 1), LOWEST * $pow(ratio, i + 1),
                             w1, q1, gain1, w2, q2, gain2);
        candidate = cascade_db(where, w1, q1, gain1, w2, q2, gain2);
        if (candidate > peak) begin
          peak = candidate;
          top = where;
        end
      end
      previous = here;
      here = next;
    end
    level = peak - 3.0;

    // edges, walking out from the peak on the scan's grid
    low = 0.0;
    inner = top;
    for (i = POINTS - 1; i >= 0 && low == 0.0; i--) begin
      outer = LOWEST * $pow(ratio, i);
      if (outer < top) begin
        if (cascade_db(outer, w1, q1, gain1, w2, q2, gain2) <= level)
          low = crossing(inner, outer, level, w1, q1, gain1, w2, q2, gain2);
        else
          inner = outer;
      end
    end
    high = 0.0;
    inner = top;
    for (i = 0; i < POINTS && high == 0.0; i++) begin
      outer = LOWEST * $pow(ratio, i);
      if (outer > top) begin
        if (cascade_db(outer, w1, q1, gain1, w2, q2, gain2) <= level)
          high = crossing(inner, outer, level, w1, q1, gain1, w2, q2, gain2);
        else
          inner = outer;
      end
    end
    return $sqrt(low * high);
  endfunction

endpackage
