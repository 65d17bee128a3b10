#!/bin/sh
# analyse.sh SET reads the raw files of one set of decks, choice, revised or mended
cd "$(dirname "$0")"
set=$1
if [ -z "$set" ] || [ ! -f "$set/taps" ]; then
  echo "usage: ./analyse.sh choice|revised|mended" >&2
  exit 2
fi
check=common/rawcheck.py
taps=$(cat "$set/taps")

for c in tt ss_cold ss_hot ff_cold ff_hot; do
  d=$set/edges_$c
  [ -f $d/edges.raw ] && {
    python3 $check $d/edges.raw --instance xsq:vdd,0,sqp,sqn,sqop,sqon,track \
      --instance xdp:vdd,0,dpp,dpn,dpop,dpon,track --instance xdn:vdd,0,dnp,dnn,dnop,dnon,track \
      --window first_track:1.9:4.5 --window first_hold:4.5:18 --window later:18.5:138
    python3 $check $d/edges.raw --halves --instance xdp:vdd,0,dpp,dpn,dpop,dpon,track
    python3 common/holds.py $d/edges.raw
    python3 common/holds.py $d/edges.raw 2 10
    python3 common/timing.py $d/edges.raw "$taps"
  } > $d/results.txt

  d=$set/thd_$c
  [ -f $d/thd.raw ] && python3 common/thd.py $d/thd.raw > $d/results.txt

  d=$set/longtrack_$c
  [ -f $d/longtrack.raw ] && python3 common/longtrack.py $d/longtrack.raw > $d/results.txt

  d=$set/idd_$c
  [ -f $d/idd.raw ] && python3 common/idd.py $d/idd.raw > $d/results.txt

  d=$set/nwcap_$c
  [ -f $d/nwcap.raw ] && {
    python3 $check $d/nwcap.raw --halves --instance xa:vdd,0,ainp,ainn,aop,aon,track \
      --instance xb:vdd,0,binp,binn,bop,bon,track --instance xc:vdd,0,cinp,cinn,cop,con,track
    python3 common/well.py $d/nwcap.raw xa xb xc
  } > $d/results.txt

  for d in $set/wellfix_*_$c; do
    [ -f $d/wellfix.raw ] || continue
    {
      python3 $check $d/wellfix.raw --halves --instance xb:vdd,0,binp,binn,bop,bon,track \
        --instance xc:vdd,0,cinp,cinn,cop,con,track
      python3 common/well.py $d/wellfix.raw xb xc
      case $d in *lbi*) python3 common/stepcheck.py $d/wellfix.raw b d ;; esac
    } > $d/results.txt
  done

  for d in $set/pwell*_$c; do
    [ -f $d/pwell.raw ] || continue
    {
      python3 $check $d/pwell.raw --halves --instance xsq:vdd,0,sqp,sqn,sqop,sqon,track \
        --instance xdp:vdd,0,dpp,dpn,dpop,dpon,track
      python3 common/holds.py $d/pwell.raw 2 10
    } > $d/results.txt
  done

  for d in $set/ramp*_$c; do
    [ -f $d/ramp.raw ] && python3 $check $d/ramp.raw --instance xs:vdd,0,inp,inn,outp,outn,track \
      --window ramp:0:149 --window first_track:149:153 --window after:153:185 > $d/results.txt
  done
done

# operating-point decks print their own figures
for log in $set/op_*/op.log $set/leak_*/leak.log $set/stack_ramp_ff_cold/stack.log; do
  [ -f "$log" ] || continue
  grep -v -i -e warning -e checking -e "reference value" -e "^note" -e "^circuit" -e "^doing" \
    -e "^using" -e compatibility -e "no. of" -e "^operating" -e "now using" -e "^$" "$log" > "$(dirname "$log")/results.txt"
done
