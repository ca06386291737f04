* Test-word sequence
* Drives the test pins through 1 kohm with 200 ps edges. TRSTN rises at 5 ns, eight TCK
* edges from 30 ns shift bit0 first, and TLE loads the word at 110 ns. The deck sets bit0 to bit7.

* pins
rtck tcks tck 1k
rtdi tdis tdi 1k
rtle tles tle 1k
rtrstn trstns trstn 1k

* sequence
vtrstn trstns 0 pwl(0 0 5n 0 5.2n {vdd})
vtck tcks 0 pwl(0 0 30n 0 30.2n {vdd} 35n {vdd} 35.2n 0 40n 0 40.2n {vdd} 45n {vdd} 45.2n 0 
+ 50n 0 50.2n {vdd} 55n {vdd} 55.2n 0 60n 0 60.2n {vdd} 65n {vdd} 65.2n 0 70n 0 70.2n {vdd} 
+ 75n {vdd} 75.2n 0 80n 0 80.2n {vdd} 85n {vdd} 85.2n 0 90n 0 90.2n {vdd} 95n {vdd} 95.2n 0 
+ 100n 0 100.2n {vdd} 105n {vdd} 105.2n 0)
vtdi tdis 0 pwl(0 0 24.8n 0 25n {bit0*vdd} 35n {bit0*vdd} 35.2n {bit1*vdd} 45n {bit1*vdd} 
+ 45.2n {bit2*vdd} 55n {bit2*vdd} 55.2n {bit3*vdd} 65n {bit3*vdd} 65.2n {bit4*vdd} 
+ 75n {bit4*vdd} 75.2n {bit5*vdd} 85n {bit5*vdd} 85.2n {bit6*vdd} 95n {bit6*vdd} 
+ 95.2n {bit7*vdd} 105n {bit7*vdd} 105.2n 0)
vtle tles 0 pwl(0 0 110n 0 110.2n {vdd} 115n {vdd} 115.2n 0)
