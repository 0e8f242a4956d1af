mkcorner () 
{ 
    python3 - "$1" "$2" "$3" <<'EOF'
import sys
s=open(sys.argv[1]).read()
c=sys.argv[3]
v={'slow':('SS','0.665','110','1.2'),'fast':('FF','0.735','0','0.8'),'tt':('TT','0.7','25','1')}[c]
s=s.replace('7nm_TT.pm',f'7nm_{v[0]}.pm').replace('.param rscale=1 cscale=1 cwire=0.15f vsup=0.7',f'.param rscale={v[3]} cscale={v[3]} cwire=0.15f vsup={v[1]}').replace('.temp 25',f'.temp {v[2]}')
s=s.replace('../../analog/','/work/main/analog/')
open(sys.argv[2],'w').write(s)
EOF

}
