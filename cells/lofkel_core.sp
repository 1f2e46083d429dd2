* ==============================================================================
* lofkel_core.sp            Analog core of the resistor monitor
* ==============================================================================
* The leaf blocks come from their own files, which the calling deck includes.

.subckt lofkel_core VDD VSS VBREF EN PHASE RST PRESET INT SWAP REV B
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 RDY DOUT

* Bias
xbias  VDD VSS EN ibota ibisrc bias

* Force source
* SETF and SETS meet here, so the op-amp senses Rset at its own terminal.
* RDY comes from its replica current, so it rises only once current flows.
xisrc  VDD VSS EN VBREF ibisrc REV fa fb setf setf RDY isrc

* Reference and cells
xkm    VDD VSS EN fa fb rsa rsb rsm st sb SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7
+ kelvin_matrix

* Integrator
xint   VDD VSS EN PHASE RST PRESET INT SWAP B st sb rsa rsb rsm vx vint vcm vcmc fire
+ integrator
xota   VDD VSS EN ibota vcm vx vint ota

* Comparator
xcmp   VDD VSS fire vint vcmc DOUT comparator

.ends lofkel_core
