// Text parsing shared by the adfbamp model and its testbench.
`timescale 1ns / 1ps
package adfbamp_text;

  function automatic bit blank(input byte character);
    return character == " " || character == "\t" || character == "\r" || character == "\n";
  endfunction

  function automatic bit digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Words of a line: returns how many, with the first two.
  function automatic int split(input string line, output string first, output string second);
    int count = 0;
    int i = 0;
    int start;

    first = "";
    second = "";
    while (i < line.len()) begin
      while (i < line.len() && blank(line.getc(i))) i++;
      if (i >= line.len()) break;
      start = i;
      while (i < line.len() && !blank(line.getc(i))) i++;
      count++;
      if (count == 1) first = line.substr(start, i - 1);
      if (count == 2) second = line.substr(start, i - 1);
    end
    return count;
  endfunction

  // $sscanf takes "1e-6e5" as 1e-6, so the whole word is checked against the number
  // syntax first. A value that overflows to infinity still passes, for the caller to refuse.
  function automatic bit number(input string text, output real value);
    int i = 0;
    int mantissa = 0;
    int exponent = 0;

    value = 0.0;
    if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
    while (i < text.len() && digit(text.getc(i))) begin i++; mantissa++; end
    if (i < text.len() && text.getc(i) == ".") begin
      i++;
      while (i < text.len() && digit(text.getc(i))) begin i++; mantissa++; end
    end
    if (mantissa == 0) return 0;
    if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
      i++;
      if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
      while (i < text.len() && digit(text.getc(i))) begin i++; exponent++; end
      if (exponent == 0) return 0;
    end
    if (i != text.len()) return 0;
    return $sscanf(text, "%f", value) == 1;
  endfunction

endpackage
