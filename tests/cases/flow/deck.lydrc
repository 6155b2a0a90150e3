<klayout-macro>
 <text>
-&gt; do
    Metal2.ext_space(0.21.um)
end.().output("M2.b", "Min. Metal2 space = 0.21")

if $densityRules
	-&gt; do
	    M1_density.ext_without_density(0.35 .. 0.6, 'll')
	end.().output("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0")
	-&gt; do
	    Gat_density.ext_with_density(0.0 .. 0.15, 'll')
	end.().output("GFil.g", "Min. global GatPoly density [%] = 15.00")
end

-&gt; do
    Cont.ext_space(0.18.um)
end.().output("Cnt.b", "Min. Cont space = 0.18")
 </text>
</klayout-macro>
