* Model DAC code
vk0   k0 0 {b0}
vk1   k1 0 {b1}
vk2   k2 0 {b2}
vk3   k3 0 {b3}
vk4   k4 0 {b4}
vk5   k5 0 {b5}
