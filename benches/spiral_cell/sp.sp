spiral_cell effective inductance, Q and self-resonance in shunt use
* 1 A into la, so v(la) is the impedance; ngspice's sp needs two ports
iin 0 la dc 0 ac 1
xdut la 0 0 spiral_cell

.control
set num_threads=1
ac lin 797 1g 200g
let z = v(la)
let band = 115
let f_band_ghz = real(frequency[band])/1e9
let w_band = 2*pi*real(frequency[band])
let leff_ph = imag(z[band])/w_band*1e12
let q = imag(z[band])/real(z[band])

* first fall of Im(Z) through zero, interpolated between points
let x = imag(z)
let k = 1
let found = 0
while k < length(x)
  if found = 0
    if x[k-1] > 0
      if x[k] <= 0
        let f1 = real(frequency[k-1])
        let f2 = real(frequency[k])
        let srf_ghz = (f1 + (f2 - f1)*x[k-1]/(x[k-1] - x[k]))/1e9
        let found = 1
      end
    end
  end
  let k = k + 1
end
echo f_band_ghz = $&f_band_ghz
echo leff_ph = $&leff_ph
echo q = $&q
if found = 1
  echo srf_ghz = $&srf_ghz
end
.endc
.end
