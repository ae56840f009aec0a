// Sampled step response, linear between its points and settled after the last.
package step_response_pkg;

  import model_params::STEP_POINTS_MAX;

  class step_response;
    real points[STEP_POINTS_MAX];  // from the start of the source's ramp
    real area[STEP_POINTS_MAX];    // integral from the start to each point, in point spacings
    int  count;
    real spacing;                  // ps
    real final_value;

    function new(real samples[], real spacing_ps);
      count = samples.size();
      spacing = spacing_ps;
      foreach (samples[i]) points[i] = samples[i];
      final_value = points[count - 1];
      area[0] = 0.0;
      for (int i = 1; i < count; i++) area[i] = area[i - 1] + (points[i - 1] + points[i]) / 2.0;
    endfunction

    function real duration();
      return spacing * (count - 1);
    endfunction

    function real at(real tau);
      real position = tau / spacing;
      int  index;
      real fraction;
      if (position <= 0.0) return 0.0;
      if (position >= count - 1) return final_value;
      index = int'($floor(position));
      fraction = position - index;
      return points[index] + fraction * (points[index + 1] - points[index]);
    endfunction

    // integral from the start to tau, in ps
    function real integral(real tau);
      real position = tau / spacing;
      int  index;
      real fraction;
      if (position <= 0.0) return 0.0;
      if (position >= count - 1) return (area[count - 1] + final_value * (position - (count - 1))) * spacing;
      index = int'($floor(position));
      fraction = position - index;
      return (area[index] + points[index] * fraction
              + (points[index + 1] - points[index]) * fraction * fraction / 2.0) * spacing;
    endfunction

    // mean over an aperture centred on tau; a zero aperture is a point sample
    function real mean(real tau, real aperture);
      if (aperture <= 0.0) return at(tau);
      return (integral(tau + aperture / 2.0) - integral(tau - aperture / 2.0)) / aperture;
    endfunction

    // first crossing of half the final value, between points
    function real half_time();
      real half = final_value / 2.0;
      for (int i = 1; i < count; i++)
        if ((points[i] - half) * (final_value > 0.0 ? 1.0 : -1.0) >= 0.0)
          return spacing * (i - 1 + (half - points[i - 1]) / (points[i] - points[i - 1]));
      return duration();
    endfunction

  endclass

endpackage
