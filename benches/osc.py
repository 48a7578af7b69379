from benches import post
from tauringtrim.measure import MeasureError


def main():
    try:
        data = post.load("osc.txt")
        ring = post.ring_frequency(data)
        clock, duty, swing = post.clock_figures(data, post.vdd())
        gear = post.ring_frequency(post.load("osc_gear.txt"))
    except MeasureError as error:
        post.fail("osc", error)
    post.figure("freq_ghz", ring / 1e9)
    post.figure("ck_freq_ghz", clock / 1e9)
    post.figure("ck_duty", duty)
    post.figure("ck_swing_v", swing)
    post.figure("gear_freq_ghz", gear / 1e9)
    post.figure("gear_offset_pct", 100 * (gear / ring - 1))


if __name__ == "__main__":
    main()
