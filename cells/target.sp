* iref mirror to the comparator's threshold, with its cascode
.subckt target iref nvb co itgt vcc gnd

* Every npn here runs with its thermal resistance scaled down (selft=1e-6), as in bias_core.

* target mirror of iref, 16 in and 65 out at 3.125 uA
xqti1 iref tb eti1 gnd npn13G2 Nx=1 selft=1e-6
xrti1 eti1 gnd gnd rppd w=0.5u l=249u ; 0.4 V at 3.125 uA
xqti2 iref tb eti2 gnd npn13G2 Nx=1 selft=1e-6
xrti2 eti2 gnd gnd rppd w=0.5u l=249u
xqti3 iref tb eti3 gnd npn13G2 Nx=1 selft=1e-6
xrti3 eti3 gnd gnd rppd w=0.5u l=249u
xqti4 iref tb eti4 gnd npn13G2 Nx=1 selft=1e-6
xrti4 eti4 gnd gnd rppd w=0.5u l=249u
xqti5 iref tb eti5 gnd npn13G2 Nx=1 selft=1e-6
xrti5 eti5 gnd gnd rppd w=0.5u l=249u
xqti6 iref tb eti6 gnd npn13G2 Nx=1 selft=1e-6
xrti6 eti6 gnd gnd rppd w=0.5u l=249u
xqti7 iref tb eti7 gnd npn13G2 Nx=1 selft=1e-6
xrti7 eti7 gnd gnd rppd w=0.5u l=249u
xqti8 iref tb eti8 gnd npn13G2 Nx=1 selft=1e-6
xrti8 eti8 gnd gnd rppd w=0.5u l=249u
xqti9 iref tb eti9 gnd npn13G2 Nx=1 selft=1e-6
xrti9 eti9 gnd gnd rppd w=0.5u l=249u
xqti10 iref tb eti10 gnd npn13G2 Nx=1 selft=1e-6
xrti10 eti10 gnd gnd rppd w=0.5u l=249u
xqti11 iref tb eti11 gnd npn13G2 Nx=1 selft=1e-6
xrti11 eti11 gnd gnd rppd w=0.5u l=249u
xqti12 iref tb eti12 gnd npn13G2 Nx=1 selft=1e-6
xrti12 eti12 gnd gnd rppd w=0.5u l=249u
xqti13 iref tb eti13 gnd npn13G2 Nx=1 selft=1e-6
xrti13 eti13 gnd gnd rppd w=0.5u l=249u
xqti14 iref tb eti14 gnd npn13G2 Nx=1 selft=1e-6
xrti14 eti14 gnd gnd rppd w=0.5u l=249u
xqti15 iref tb eti15 gnd npn13G2 Nx=1 selft=1e-6
xrti15 eti15 gnd gnd rppd w=0.5u l=249u
xqti16 iref tb eti16 gnd npn13G2 Nx=1 selft=1e-6
xrti16 eti16 gnd gnd rppd w=0.5u l=249u
xqtf vcc iref tb gnd npn13G2 Nx=1 selft=1e-6
xrtf tb gnd gnd rppd w=0.5u l=104u ; 10 uA for the helper
xciref iref gnd cap_cmim w=10u l=10u
xqto1 co tb eto1 gnd npn13G2 Nx=1 selft=1e-6
xrto1 eto1 gnd gnd rppd w=0.5u l=249u
xqto2 co tb eto2 gnd npn13G2 Nx=1 selft=1e-6
xrto2 eto2 gnd gnd rppd w=0.5u l=249u
xqto3 co tb eto3 gnd npn13G2 Nx=1 selft=1e-6
xrto3 eto3 gnd gnd rppd w=0.5u l=249u
xqto4 co tb eto4 gnd npn13G2 Nx=1 selft=1e-6
xrto4 eto4 gnd gnd rppd w=0.5u l=249u
xqto5 co tb eto5 gnd npn13G2 Nx=1 selft=1e-6
xrto5 eto5 gnd gnd rppd w=0.5u l=249u
xqto6 co tb eto6 gnd npn13G2 Nx=1 selft=1e-6
xrto6 eto6 gnd gnd rppd w=0.5u l=249u
xqto7 co tb eto7 gnd npn13G2 Nx=1 selft=1e-6
xrto7 eto7 gnd gnd rppd w=0.5u l=249u
xqto8 co tb eto8 gnd npn13G2 Nx=1 selft=1e-6
xrto8 eto8 gnd gnd rppd w=0.5u l=249u
xqto9 co tb eto9 gnd npn13G2 Nx=1 selft=1e-6
xrto9 eto9 gnd gnd rppd w=0.5u l=249u
xqto10 co tb eto10 gnd npn13G2 Nx=1 selft=1e-6
xrto10 eto10 gnd gnd rppd w=0.5u l=249u
xqto11 co tb eto11 gnd npn13G2 Nx=1 selft=1e-6
xrto11 eto11 gnd gnd rppd w=0.5u l=249u
xqto12 co tb eto12 gnd npn13G2 Nx=1 selft=1e-6
xrto12 eto12 gnd gnd rppd w=0.5u l=249u
xqto13 co tb eto13 gnd npn13G2 Nx=1 selft=1e-6
xrto13 eto13 gnd gnd rppd w=0.5u l=249u
xqto14 co tb eto14 gnd npn13G2 Nx=1 selft=1e-6
xrto14 eto14 gnd gnd rppd w=0.5u l=249u
xqto15 co tb eto15 gnd npn13G2 Nx=1 selft=1e-6
xrto15 eto15 gnd gnd rppd w=0.5u l=249u
xqto16 co tb eto16 gnd npn13G2 Nx=1 selft=1e-6
xrto16 eto16 gnd gnd rppd w=0.5u l=249u
xqto17 co tb eto17 gnd npn13G2 Nx=1 selft=1e-6
xrto17 eto17 gnd gnd rppd w=0.5u l=249u
xqto18 co tb eto18 gnd npn13G2 Nx=1 selft=1e-6
xrto18 eto18 gnd gnd rppd w=0.5u l=249u
xqto19 co tb eto19 gnd npn13G2 Nx=1 selft=1e-6
xrto19 eto19 gnd gnd rppd w=0.5u l=249u
xqto20 co tb eto20 gnd npn13G2 Nx=1 selft=1e-6
xrto20 eto20 gnd gnd rppd w=0.5u l=249u
xqto21 co tb eto21 gnd npn13G2 Nx=1 selft=1e-6
xrto21 eto21 gnd gnd rppd w=0.5u l=249u
xqto22 co tb eto22 gnd npn13G2 Nx=1 selft=1e-6
xrto22 eto22 gnd gnd rppd w=0.5u l=249u
xqto23 co tb eto23 gnd npn13G2 Nx=1 selft=1e-6
xrto23 eto23 gnd gnd rppd w=0.5u l=249u
xqto24 co tb eto24 gnd npn13G2 Nx=1 selft=1e-6
xrto24 eto24 gnd gnd rppd w=0.5u l=249u
xqto25 co tb eto25 gnd npn13G2 Nx=1 selft=1e-6
xrto25 eto25 gnd gnd rppd w=0.5u l=249u
xqto26 co tb eto26 gnd npn13G2 Nx=1 selft=1e-6
xrto26 eto26 gnd gnd rppd w=0.5u l=249u
xqto27 co tb eto27 gnd npn13G2 Nx=1 selft=1e-6
xrto27 eto27 gnd gnd rppd w=0.5u l=249u
xqto28 co tb eto28 gnd npn13G2 Nx=1 selft=1e-6
xrto28 eto28 gnd gnd rppd w=0.5u l=249u
xqto29 co tb eto29 gnd npn13G2 Nx=1 selft=1e-6
xrto29 eto29 gnd gnd rppd w=0.5u l=249u
xqto30 co tb eto30 gnd npn13G2 Nx=1 selft=1e-6
xrto30 eto30 gnd gnd rppd w=0.5u l=249u
xqto31 co tb eto31 gnd npn13G2 Nx=1 selft=1e-6
xrto31 eto31 gnd gnd rppd w=0.5u l=249u
xqto32 co tb eto32 gnd npn13G2 Nx=1 selft=1e-6
xrto32 eto32 gnd gnd rppd w=0.5u l=249u
xqto33 co tb eto33 gnd npn13G2 Nx=1 selft=1e-6
xrto33 eto33 gnd gnd rppd w=0.5u l=249u
xqto34 co tb eto34 gnd npn13G2 Nx=1 selft=1e-6
xrto34 eto34 gnd gnd rppd w=0.5u l=249u
xqto35 co tb eto35 gnd npn13G2 Nx=1 selft=1e-6
xrto35 eto35 gnd gnd rppd w=0.5u l=249u
xqto36 co tb eto36 gnd npn13G2 Nx=1 selft=1e-6
xrto36 eto36 gnd gnd rppd w=0.5u l=249u
xqto37 co tb eto37 gnd npn13G2 Nx=1 selft=1e-6
xrto37 eto37 gnd gnd rppd w=0.5u l=249u
xqto38 co tb eto38 gnd npn13G2 Nx=1 selft=1e-6
xrto38 eto38 gnd gnd rppd w=0.5u l=249u
xqto39 co tb eto39 gnd npn13G2 Nx=1 selft=1e-6
xrto39 eto39 gnd gnd rppd w=0.5u l=249u
xqto40 co tb eto40 gnd npn13G2 Nx=1 selft=1e-6
xrto40 eto40 gnd gnd rppd w=0.5u l=249u
xqto41 co tb eto41 gnd npn13G2 Nx=1 selft=1e-6
xrto41 eto41 gnd gnd rppd w=0.5u l=249u
xqto42 co tb eto42 gnd npn13G2 Nx=1 selft=1e-6
xrto42 eto42 gnd gnd rppd w=0.5u l=249u
xqto43 co tb eto43 gnd npn13G2 Nx=1 selft=1e-6
xrto43 eto43 gnd gnd rppd w=0.5u l=249u
xqto44 co tb eto44 gnd npn13G2 Nx=1 selft=1e-6
xrto44 eto44 gnd gnd rppd w=0.5u l=249u
xqto45 co tb eto45 gnd npn13G2 Nx=1 selft=1e-6
xrto45 eto45 gnd gnd rppd w=0.5u l=249u
xqto46 co tb eto46 gnd npn13G2 Nx=1 selft=1e-6
xrto46 eto46 gnd gnd rppd w=0.5u l=249u
xqto47 co tb eto47 gnd npn13G2 Nx=1 selft=1e-6
xrto47 eto47 gnd gnd rppd w=0.5u l=249u
xqto48 co tb eto48 gnd npn13G2 Nx=1 selft=1e-6
xrto48 eto48 gnd gnd rppd w=0.5u l=249u
xqto49 co tb eto49 gnd npn13G2 Nx=1 selft=1e-6
xrto49 eto49 gnd gnd rppd w=0.5u l=249u
xqto50 co tb eto50 gnd npn13G2 Nx=1 selft=1e-6
xrto50 eto50 gnd gnd rppd w=0.5u l=249u
xqto51 co tb eto51 gnd npn13G2 Nx=1 selft=1e-6
xrto51 eto51 gnd gnd rppd w=0.5u l=249u
xqto52 co tb eto52 gnd npn13G2 Nx=1 selft=1e-6
xrto52 eto52 gnd gnd rppd w=0.5u l=249u
xqto53 co tb eto53 gnd npn13G2 Nx=1 selft=1e-6
xrto53 eto53 gnd gnd rppd w=0.5u l=249u
xqto54 co tb eto54 gnd npn13G2 Nx=1 selft=1e-6
xrto54 eto54 gnd gnd rppd w=0.5u l=249u
xqto55 co tb eto55 gnd npn13G2 Nx=1 selft=1e-6
xrto55 eto55 gnd gnd rppd w=0.5u l=249u
xqto56 co tb eto56 gnd npn13G2 Nx=1 selft=1e-6
xrto56 eto56 gnd gnd rppd w=0.5u l=249u
xqto57 co tb eto57 gnd npn13G2 Nx=1 selft=1e-6
xrto57 eto57 gnd gnd rppd w=0.5u l=249u
xqto58 co tb eto58 gnd npn13G2 Nx=1 selft=1e-6
xrto58 eto58 gnd gnd rppd w=0.5u l=249u
xqto59 co tb eto59 gnd npn13G2 Nx=1 selft=1e-6
xrto59 eto59 gnd gnd rppd w=0.5u l=249u
xqto60 co tb eto60 gnd npn13G2 Nx=1 selft=1e-6
xrto60 eto60 gnd gnd rppd w=0.5u l=249u
xqto61 co tb eto61 gnd npn13G2 Nx=1 selft=1e-6
xrto61 eto61 gnd gnd rppd w=0.5u l=249u
xqto62 co tb eto62 gnd npn13G2 Nx=1 selft=1e-6
xrto62 eto62 gnd gnd rppd w=0.5u l=249u
xqto63 co tb eto63 gnd npn13G2 Nx=1 selft=1e-6
xrto63 eto63 gnd gnd rppd w=0.5u l=249u
xqto64 co tb eto64 gnd npn13G2 Nx=1 selft=1e-6
xrto64 eto64 gnd gnd rppd w=0.5u l=249u
xqto65 co tb eto65 gnd npn13G2 Nx=1 selft=1e-6
xrto65 eto65 gnd gnd rppd w=0.5u l=249u
xqtco1 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6 ; cascode against BVCEO at the high supply
xqtco2 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
xqtco3 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
xqtco4 itgt nvb co gnd npn13G2 Nx=1 selft=1e-6
cwtgt itgt gnd 50f

* cascode base, two VBE plus 0.4 V
xqvb1 nvb nvb nvb1 gnd npn13G2 Nx=1 selft=1e-6
xqvb2 nvb1 nvb1 nvb2 gnd npn13G2 Nx=1 selft=1e-6
xrvb nvb2 gnd gnd rppd w=0.5u l=180u
xcvb nvb gnd cap_cmim w=10u l=10u

.ends target
