.subckt {{ driver_name }} in out vdrv vss
{%- for finger in range(driver.n_fingers) %}
xn{{ finger }} out in vss vss sky130_fd_pr__{{ driver.n_flavour }} w={{ driver.n_width }} l={{ driver.n_length }} {{ driver.n_junctions }}
{%- endfor %}
{%- for finger in range(driver.p_fingers) %}
xp{{ finger }} out in vdrv vdrv sky130_fd_pr__{{ driver.p_flavour }} w={{ driver.p_width }} l={{ driver.p_length }} {{ driver.p_junctions }}
{%- endfor %}
.ends {{ driver_name }}