* Bench stimulus for the channel
.func bit(code, k) = {floor(code/pow(2,k)) - 2*floor(code/pow(2,k+1))}

* Code bits from 1.8 V sources through 1 kohm with 10 ns edges. The code steps through k0 to k4 at
* times t1 to t4; a constant code needs only k0.
.subckt code_source c7 c6 c5 c4 c3 c2 c1 c0 params: vl=1.8 k0=0 k1=-1 k2=-1 k3=-1 k4=-1 t1=1 t2=2 t3=3 t4=4
xb7 c7 code_bit k=7 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb6 c6 code_bit k=6 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb5 c5 code_bit k=5 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb4 c4 code_bit k=4 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb3 c3 code_bit k=3 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb2 c2 code_bit k=2 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb1 c1 code_bit k=1 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
xb0 c0 code_bit k=0 vl={vl} k0={k0} k1={k1} k2={k2} k3={k3} k4={k4} t1={t1} t2={t2} t3={t3} t4={t4}
.ends code_source

* A phase whose code is -1 keeps the code before it.
.subckt code_bit out params: k=0 vl=1.8 k0=0 k1=-1 k2=-1 k3=-1 k4=-1 t1=1 t2=2 t3=3 t4=4
.param q0 = {bit(k0, k)}
.param q1 = {k1 < 0 ? q0 : bit(k1, k)}
.param q2 = {k2 < 0 ? q1 : bit(k2, k)}
.param q3 = {k3 < 0 ? q2 : bit(k3, k)}
.param q4 = {k4 < 0 ? q3 : bit(k4, k)}
vbit drive 0 pwl(0 {vl*q0} {t1} {vl*q0} {t1+10n} {vl*q1} {t2} {vl*q1} {t2+10n} {vl*q2}
+ {t3} {vl*q2} {t3+10n} {vl*q3} {t4} {vl*q3} {t4+10n} {vl*q4})
rsrc drive out 1k
.ends code_bit

* Piezo: series resistance and capacitance
.subckt piezo a b params: c=10n
rs a mid 10
cp mid b {c}
.ends piezo

* One control input from a 1.8 V source through 1 kohm with 10 ns edges, or through rs with edges of
* edge. Levels v0 to v6 are 0 or 1 and change at times t1 to t6.
.subckt logic_source out params: vl=1.8 v0=0 v1=0 v2=0 v3=0 v4=0 v5=0 v6=0 t1=1 t2=2 t3=3 t4=4 t5=5 t6=6
+ edge=10n rs=1k
vlogic drive 0 pwl(0 {vl*v0} {t1} {vl*v0} {t1+edge} {vl*v1} {t2} {vl*v1} {t2+edge} {vl*v2}
+ {t3} {vl*v2} {t3+edge} {vl*v3} {t4} {vl*v3} {t4+edge} {vl*v4} {t5} {vl*v4} {t5+edge} {vl*v5}
+ {t6} {vl*v5} {t6+edge} {vl*v6})
rsrc drive out {rs}
.ends logic_source
