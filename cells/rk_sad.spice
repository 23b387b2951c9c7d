* rk_sad: sense-amplifier drivers of one column
* SAE (0..VPP) high pulls SPL to VPP and, two VPP inverter delays later, SNL to VSS; SAE low returns
* both to VHALF. Every device that is off in idle is stacked or long.
.subckt rk_sad SAE SPL SNL VPP VHALF VSS
* --- invert SAE to SAEB
* inverter 1 (SAE -> SAEB): pMOS on in idle, 0.6 um to restore SAEB (holds and pull-up gates, about 4 fF)
XMI1P SAEB SAE VPP VPP sg13_lv_pmos w=0.6u l=0.13u ng=1
* its nMOS is off in idle: two in series (stack leakage); 0.8 um each for a fast SAEB fall (SPL start)
XMI1N1 SAEB SAE ni1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* second of the stack
XMI1N2 ni1 SAE VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
* --- delay SAEB to SAED (the SNL start)
* inverter 2 (SAEB -> SAED): pMOS off in idle: two in series, 0.3/0.2 um, also sets the SNL delay
XMI2P1 SAED SAEB pi2 VPP sg13_lv_pmos w=0.3u l=0.2u ng=1
* second of the stack
XMI2P2 pi2 SAEB VPP VPP sg13_lv_pmos w=0.3u l=0.2u ng=1
* its nMOS is on in idle (SAED held low), minimum
XMI2N SAED SAEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* --- pull SPL to VPP
* SPL pull-up, two stacked pMOS (off in idle with 0.8 V across): 1.0 um each, about 30 uA at ss to charge one latch node to VPP
XMPU1 SPL SAEB npu VPP sg13_lv_pmos w=1u l=0.13u ng=2
* second of the stack
XMPU2 npu SAEB VPP VPP sg13_lv_pmos w=1u l=0.13u ng=2
* --- pull SNL to VSS
* SNL pull-down, two stacked nMOS (gate 0..VPP, strong): 0.6 um each
XMND1 SNL SAED nnd VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* second of the stack
XMND2 nnd SAED VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* --- hold SPL and SNL at VHALF in idle
* SPL hold to VHALF (gate at VPP in idle, no voltage across it then): 0.3 um returns SPL in well under 1 ns
XMHP SPL SAEB VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* SNL hold to VHALF, same
XMHN SNL SAEB VHALF VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends rk_sad
