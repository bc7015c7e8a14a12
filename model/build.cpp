#include "model.hpp"

#include <dlfcn.h>
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>

namespace model {

namespace {

// the library stays loaded while any of its logic lives
class LoadedLogic : public Logic {
public:
    LoadedLogic(std::shared_ptr<void> handle, Logic* logic) : handle_(std::move(handle)), logic_(logic) {}

    ~LoadedLogic() override { logic_.reset(); }

    void rising(const LogicInputs& inputs) override { logic_->rising(inputs); }
    void falling(const LogicInputs& inputs) override { logic_->falling(inputs); }
    void write_register(int address, int data) override { logic_->write_register(address, data); }
    int read_register(int address) override { return logic_->read_register(address); }
    LogicOutputs outputs() const override { return logic_->outputs(); }

private:
    std::shared_ptr<void> handle_;
    std::unique_ptr<Logic> logic_;
};

std::string quoted(const std::string& text)
{
    return "'" + text + "'";
}

}

LogicFactory built_logic(const std::string& folder, const std::string& root,
                         const std::vector<std::string>& parameters)
{
    const std::string mdir = folder + "/verilated";
    const std::string log = folder + "/logic_build.log";
    std::string command = "mkdir -p " + quoted(folder) + " && rm -rf " + quoted(mdir) + " && verilator --cc --build -j 1";
    command += " --Mdir " + quoted(mdir) + " -y " + quoted(root + "/rtl") + " +libext+.sv --top-module hcg_ctrl";
    for (const auto& parameter : parameters)
        command += " " + parameter;
    command += " -CFLAGS '-O2 -std=c++17 -fPIC' " + quoted(root + "/rtl/hcg_ctrl.sv") + " > " + quoted(log) + " 2>&1";

    // -Bsymbolic keeps the library on its own copy of the Verilator runtime, which the
    // program that loads it may also hold
    const std::string include = "\"$(verilator --getenv VERILATOR_ROOT)/include\"";
    command += " && g++ -O2 -std=c++17 -fPIC -shared -Wl,-Bsymbolic -I" + quoted(mdir) + " -isystem " + include +
               " -isystem " + include + "/vltstd " + quoted(root + "/model/logic.cpp") + " " +
               quoted(mdir + "/libVhcg_ctrl.a") + " " + quoted(mdir + "/libverilated.a") + " -pthread -o " +
               quoted(folder + "/logic.so") + " >> " + quoted(log) + " 2>&1";
    const int status = std::system(command.c_str());
    if (status != 0 || !std::ifstream(folder + "/logic.so"))
        throw Error("the logic library did not build, see " + log);

    void* opened = dlopen((folder + "/logic.so").c_str(), RTLD_NOW | RTLD_LOCAL);
    if (!opened)
        throw Error(std::string("cannot load the logic library: ") + dlerror());
    std::shared_ptr<void> handle(opened, [](void* h) { dlclose(h); });
    auto make = reinterpret_cast<Logic* (*)()>(dlsym(opened, "hcg_model_logic"));
    if (!make)
        throw Error("the logic library has no entry point hcg_model_logic");
    return [handle, make] { return std::unique_ptr<Logic>(new LoadedLogic(handle, make())); };
}

}
