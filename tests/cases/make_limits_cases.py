from pathlib import Path

CASES = Path(__file__).resolve().parent

TESTMODE = """a_p_mv = 38.2568
a_n_mv = -37.4325
b_p_mv = -37.9632
b_n_mv = 37.7175
cg_db = 13.3754
pred_db = 13.6853
pred_err_db = 0.309896
"""

COPY = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
i_copy              =  2.059270e-05 from=  1.500000e-06 to=  2.000000e-06
i_late              =  2.055892e-05 from=  1.900000e-06 to=  2.000000e-06
v_copy              =  1.018728e+00 from=  1.500000e-06 to=  2.000000e-06
ib_copy_ua = 20.5927
ib_copy_pin_v = 1.01873
Note: Simulation executed from .control section
"""


def save(folder, name, text):
    path = CASES / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


# testmode post-script log, cut inside the pred_db line
save("limits_truncated", "post.log", TESTMODE[: TESTMODE.index("pred_db") + 9])

# testmode post-script log, the gain split by a stray blank
save("limits_garbled", "post.log", TESTMODE.replace("cg_db = 13.3754", "cg_db = 13.37 54"))

# bias_copy deck log, an exponent without digits
save("limits_garbled_copy", "run.log", COPY.replace("ib_copy_ua = 20.5927", "ib_copy_ua = 20.5927e"))
