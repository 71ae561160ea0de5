* Board trace ladder of the EPIDOT lane. Generated file, do not edit.
* Made by: python3 -m model.channel --write spice/levels/channel.spice
* 60 pi sections of 4.17 mm (28.3 ps each), 907 elements, return through global node 0.
* 60 sections keep each one under a fifth of a 150 ps edge and put the ladder
* cutoff at 11.2 GHz, over twice the 5 GHz that the lane's edges reach.

* One section of series impedance
.subckt channel_series a b
Rdc a dc 0.0416667 $ copper DC resistance of one section
Louter dc r0 1.32952e-09 $ sets 50 ohm at 800 MHz with Couter
Rskin0 r0 r1 0.202597 $ sqrt(f) skin fit, rung at 35 MHz
Lskin0 r0 r1 9.21266e-10 $ corner of the rung at 35 MHz
Rskin1 r1 r2 0.36792 $ sqrt(f) skin fit, rung at 370 MHz
Lskin1 r1 r2 1.5826e-10 $ corner of the rung at 370 MHz
Rskin2 r2 b 1.16091 $ sqrt(f) skin fit, rung at 3000 MHz
Lskin2 r2 b 6.15884e-11 $ corner of the rung at 3000 MHz
.ends channel_series

* Shunt branch, share = 0.5 at the two ends
.subckt channel_shunt a share=1
Couter a 0 {share*5.44213e-13} $ sets the 1.7 ns delay with Louter
Rdiel0 a d0 {141854/share} $ tan(delta) fit, branch at 60 MHz
Cdiel0 d0 0 {share*1.86993e-14} $ corner of the branch at 60 MHz
Rdiel1 a d1 {21841.9/share} $ tan(delta) fit, branch at 500 MHz
Cdiel1 d1 0 {share*1.45734e-14} $ corner of the branch at 500 MHz
Rdiel2 a d2 {1959.64/share} $ tan(delta) fit, branch at 4300 MHz
Cdiel2 d2 0 {share*1.88875e-14} $ corner of the branch at 4300 MHz
.ends channel_shunt

.subckt channel near far
Xshunt0 near channel_shunt share=0.5
Xseries1 near n1 channel_series
Xshunt1 n1 channel_shunt
Xseries2 n1 n2 channel_series
Xshunt2 n2 channel_shunt
Xseries3 n2 n3 channel_series
Xshunt3 n3 channel_shunt
Xseries4 n3 n4 channel_series
Xshunt4 n4 channel_shunt
Xseries5 n4 n5 channel_series
Xshunt5 n5 channel_shunt
Xseries6 n5 n6 channel_series
Xshunt6 n6 channel_shunt
Xseries7 n6 n7 channel_series
Xshunt7 n7 channel_shunt
Xseries8 n7 n8 channel_series
Xshunt8 n8 channel_shunt
Xseries9 n8 n9 channel_series
Xshunt9 n9 channel_shunt
Xseries10 n9 n10 channel_series
Xshunt10 n10 channel_shunt
Xseries11 n10 n11 channel_series
Xshunt11 n11 channel_shunt
Xseries12 n11 n12 channel_series
Xshunt12 n12 channel_shunt
Xseries13 n12 n13 channel_series
Xshunt13 n13 channel_shunt
Xseries14 n13 n14 channel_series
Xshunt14 n14 channel_shunt
Xseries15 n14 n15 channel_series
Xshunt15 n15 channel_shunt
Xseries16 n15 n16 channel_series
Xshunt16 n16 channel_shunt
Xseries17 n16 n17 channel_series
Xshunt17 n17 channel_shunt
Xseries18 n17 n18 channel_series
Xshunt18 n18 channel_shunt
Xseries19 n18 n19 channel_series
Xshunt19 n19 channel_shunt
Xseries20 n19 n20 channel_series
Xshunt20 n20 channel_shunt
Xseries21 n20 n21 channel_series
Xshunt21 n21 channel_shunt
Xseries22 n21 n22 channel_series
Xshunt22 n22 channel_shunt
Xseries23 n22 n23 channel_series
Xshunt23 n23 channel_shunt
Xseries24 n23 n24 channel_series
Xshunt24 n24 channel_shunt
Xseries25 n24 n25 channel_series
Xshunt25 n25 channel_shunt
Xseries26 n25 n26 channel_series
Xshunt26 n26 channel_shunt
Xseries27 n26 n27 channel_series
Xshunt27 n27 channel_shunt
Xseries28 n27 n28 channel_series
Xshunt28 n28 channel_shunt
Xseries29 n28 n29 channel_series
Xshunt29 n29 channel_shunt
Xseries30 n29 n30 channel_series
Xshunt30 n30 channel_shunt
Xseries31 n30 n31 channel_series
Xshunt31 n31 channel_shunt
Xseries32 n31 n32 channel_series
Xshunt32 n32 channel_shunt
Xseries33 n32 n33 channel_series
Xshunt33 n33 channel_shunt
Xseries34 n33 n34 channel_series
Xshunt34 n34 channel_shunt
Xseries35 n34 n35 channel_series
Xshunt35 n35 channel_shunt
Xseries36 n35 n36 channel_series
Xshunt36 n36 channel_shunt
Xseries37 n36 n37 channel_series
Xshunt37 n37 channel_shunt
Xseries38 n37 n38 channel_series
Xshunt38 n38 channel_shunt
Xseries39 n38 n39 channel_series
Xshunt39 n39 channel_shunt
Xseries40 n39 n40 channel_series
Xshunt40 n40 channel_shunt
Xseries41 n40 n41 channel_series
Xshunt41 n41 channel_shunt
Xseries42 n41 n42 channel_series
Xshunt42 n42 channel_shunt
Xseries43 n42 n43 channel_series
Xshunt43 n43 channel_shunt
Xseries44 n43 n44 channel_series
Xshunt44 n44 channel_shunt
Xseries45 n44 n45 channel_series
Xshunt45 n45 channel_shunt
Xseries46 n45 n46 channel_series
Xshunt46 n46 channel_shunt
Xseries47 n46 n47 channel_series
Xshunt47 n47 channel_shunt
Xseries48 n47 n48 channel_series
Xshunt48 n48 channel_shunt
Xseries49 n48 n49 channel_series
Xshunt49 n49 channel_shunt
Xseries50 n49 n50 channel_series
Xshunt50 n50 channel_shunt
Xseries51 n50 n51 channel_series
Xshunt51 n51 channel_shunt
Xseries52 n51 n52 channel_series
Xshunt52 n52 channel_shunt
Xseries53 n52 n53 channel_series
Xshunt53 n53 channel_shunt
Xseries54 n53 n54 channel_series
Xshunt54 n54 channel_shunt
Xseries55 n54 n55 channel_series
Xshunt55 n55 channel_shunt
Xseries56 n55 n56 channel_series
Xshunt56 n56 channel_shunt
Xseries57 n56 n57 channel_series
Xshunt57 n57 channel_shunt
Xseries58 n57 n58 channel_series
Xshunt58 n58 channel_shunt
Xseries59 n58 n59 channel_series
Xshunt59 n59 channel_shunt
Xseries60 n59 far channel_series
Xshunt60 far channel_shunt share=0.5
.ends channel
