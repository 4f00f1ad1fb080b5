#!/bin/sh
# EUCSAR crossings and overload, run once outside CI: make crossings
set -u
# shellcheck disable=SC2086
out=build/crossings
jobs=${JOBS:-2}
# FLAGS=--schematic runs the schematics even where a block has a layout; BENCHES picks benches
flags=${FLAGS:-}
benches=${BENCHES:-startup noise recovery sampler oxide trim overload}
mkdir -p "$out"
rm -f "$out/summary.log"
status=0

run() {
    tag=$1
    bench=$2
    shift 2
    log="$out/$bench-$tag.log"
    signoff sim crossings/crossings.toml "$bench" -j "$jobs" --out "$out/$bench-$tag" $flags "$@" > "$log" 2>&1 || status=1
    grep -v "^Not a sign-off" "$log" | sed "s/^/$tag: /" | tee -a "$out/summary.log"
}

for bench in $benches; do
    [ "$bench" = overload ] && continue
    samples=""
    if [ "$bench" = trim ]; then samples="--samples 30"; fi
    {
        run ss-1.08V-85C "$bench" --corner slow --at temp=85 $samples
        run ff-1.08V-85C "$bench" --corner fast --at temp=85 --at vdd=1.08 $samples
        run ff-1.32V-m40C "$bench" --corner fast --at temp=-40 $samples
        run ss-bcs "$bench" --corner ss_bcs $samples
        run ff-wcs "$bench" --corner ff_wcs $samples
    }
done

case " $benches " in
    *" overload "*)
        for corner in tt slow fast; do
            run "$corner" overload --corner "$corner"
        done
        ;;
esac

exit $status
