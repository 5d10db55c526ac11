* Read the controller's outputs at index $frame of the transient into count, code and the
* flags valid_bit, over_bit and under_bit. The flags take names other than their nodes',
* because a let of a node's name replaces that node's vector in the plot.
let count = 0
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let count = count + weight * (v(count$bit)[$frame] gt 0.5)
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let code = code + weight * (v(code$bit)[$frame] gt 0.5)
  let weight = 2 * weight
end
let valid_bit = v(valid)[$frame] gt 0.5
let over_bit = v(over)[$frame] gt 0.5
let under_bit = v(under)[$frame] gt 0.5
