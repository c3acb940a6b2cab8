// no module at all
hv_inv_1 _141_ (.A(a), .Y(b));
