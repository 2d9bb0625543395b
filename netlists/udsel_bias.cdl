* udsel_bias -- switchable tail-current bias: VB for 2 mA per Nx in every tail
* Reference ~2 mA from VCC (MP1 + R1) into Q1 (Nx=1), a replica of one tail unit:
* base through MNP and emitter through MNSW, sized and biased (gate at VCC) like the
* base pass and emitter switch of the logic cells, so VB = Vbe + Ron*I and each
* tail copies I per Nx.
* PD: PDL (PD through MPI1/MNI1 and the slow-rising MPI2/MNI2) opens MP1 and turns
* on MNPD (VB to VSS) a few ns after PD rises, so cells powered down together with
* the bias have opened their tails first; release is fast.  Q1 stays a diode to
* VSS, so VB never rises above one Vbe.
.SUBCKT udsel_bias VB PD VCC VSS
*.tail Q1
Q1 VB TB TE VSS npn13G2 we=0.07u le=0.9u Nx=1 m=1
* R1 (525 ohm) is two series units that fit the 5.31 um interior band:
* 2 x (260 ohm/sq * 1.75/2 + 35 ohm*um/2 um) = 2 x 262.5 ohm
R1A RT RTM VSS rppd w=2u l=1.75u ps=0 b=0 m=1
R1B RTM VB VSS rppd w=2u l=1.75u ps=0 b=0 m=1
MP1 RT PDL VCC VCC sg13_hv_pmos w=32u l=0.4u ng=16 m=1
MNP VB VCC TB VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
MNSW TE VCC VSS VSS sg13_hv_nmos w=32u l=0.45u ng=16 m=1
MNPD VB PDL VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI1 PDB PD VCC VCC sg13_hv_pmos w=1u l=0.4u ng=1 m=1
MNI1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
MPI2 PDL PDB VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1
MNI2 PDL PDB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ENDS udsel_bias
