  // Release phases in degrees, every quadrant and the window's edges
  function automatic real release_phase(input int index);
    case (index)
      0:       return 5.0;
      1:       return 45.0;
      2:       return 85.0;
      3:       return 95.0;
      4:       return 135.0;
      5:       return 175.0;
      6:       return 185.0;
      7:       return 225.0;
      8:       return 265.0;
      9:       return 275.0;
      10:      return 300.0;
      11:      return 315.0;
      12:      return 330.0;
      default: return 355.0;
    endcase
  endfunction
